import sys

from picklock import fracdiv_post, fracdiv_sequence, measure
from picklock.bench_runs import Bench, environment, tran
from picklock.transistor_loop import LoopError

RECORDED = "v(vco) v(fdiv) v(modulus) v(clock) v(xmmd.end2) v(xmmd.start) v(frac_en)"
RING = ("ring.inc", "fracdiv_tap.inc", "fracdiv_chain.inc", "fracdiv_moduli.inc")
DRIVE = ("tap_drive.inc", "fracdiv_chain.inc", "fracdiv_moduli.inc")
SETTINGS = ("fast", "slow")
DRIVE_LOADS = {"fast": 10e-15, "slow": 24e-15}  # the tap's other loads, edges no faster than the ring's
DRIVE_SPEEDUP = 0.95                     # the probe sees a ring that has not finished its creep
DRIVE_POINTS = 10                        # largest steps a period of the fastest setting
TRIM_POINTS = 25                         # the inverter's edges are read in the trim
BYPASS = "bypass=1"                      # no pump, whose currents bypass upsets, and no ring
TRIM_PERIODS = 14
TRIM_RELEASE = 0.1e-9                    # the chain runs, and loads the inverter, through the trim
RING_POINTS = 50
PROBE_TIMES = {"fast": 12e-9, "slow": 24e-9}  # at least seven rises at every corner
PROBE_STEPS = {"fast": 10e-12, "slow": 20e-12}  # five or more points on a 20 to 80% edge
RELEASE = 2e-9                           # frac_en rises this long into a run
CLOCK_START = 0.5e-9
STOPPED_CLOCK = 1e-6
STOPPED_STEP = 1e-9                      # largest step while nothing switches
PHASES = 4
# The start flip-flops released and fdiv armed, as in a running chain; their kit cells' master
# and slave nodes, with Q on the net named in div_mmd.
RUNNING = """.ic v(xmmd.sync)={vdd} v(xmmd.run)={vdd} v(xmmd.armed)={vdd} v(xmmd.armed_n)=0
.ic v(xmmd.xsync0.a_1108_47#)={vdd} v(xmmd.xsync0.a_1283_21#)=0 v(xmmd.xsync0.a_543_47#)=0 v(xmmd.xsync0.a_761_289#)={vdd}
.ic v(xmmd.xsync1.a_1108_47#)={vdd} v(xmmd.xsync1.a_1283_21#)=0 v(xmmd.xsync1.a_543_47#)=0 v(xmmd.xsync1.a_761_289#)={vdd}"""
IDLE_TIME = 12e-9
IDLE_STEP = 100e-12
PHASE_LEAD = 3                           # running clock periods before the first phase
END_PERIODS = 4                          # past the last counted rise
FORCED_LEAD = 2                          # periods before the forced chain's first rise


def ring_params(setting, **changes):
    params = {"slow": SETTINGS.index(setting), "kick": 1, "table": 0, "frac": 1, "early": 0,
              "tfrac": f"{RELEASE:.6e}", "tclock": 0, "period": 0, "duty": 0, "cdrive": 0}
    params.update(changes)
    return params


def drive_params(setting, shape, **changes):
    params = ring_params(setting, tclock=f"{CLOCK_START:.6e}", period=f"{DRIVE_SPEEDUP * shape['period']:.6e}",
                         duty=f"{shape['command_duty']:.6f}", cdrive=f"{DRIVE_LOADS[setting]:.3e}")
    params.update(changes)
    return params


def drive_step(fastest_period):
    """The largest step of every inverter run. The chain's own edges between the clock's set it at
    every setting, and a tenth of the slowest setting's period miscounted at ss."""
    return fastest_period / DRIVE_POINTS


def ring_shapes(bench, vdd, settings=SETTINGS):
    """Period, duty cycle and edges of the loaded ring's tap, with the chain held, and the pulse's
    duty cycle that gives the inverter the ring's. The inverter's edges differ from each other
    (its fall is up to 1.7 times its rise at ss), and the running chain loads it more than the held
    one, so a short run with the chain running measures the inverter's duty cycle and the pulse is
    corrected by the difference. The same run reads the inverter's edges, which the sequence runs'
    coarser step would smear."""
    shapes = {}
    for setting in settings:
        path = bench.run(f"ring_{setting}", RING, ring_params(setting, frac=0), tran(PROBE_STEPS[setting], PROBE_TIMES[setting]), "v(vco)")
        shape = fracdiv_post.tap_shape(path, vdd)
        shape["command_duty"] = shape["duty"]
        period = DRIVE_SPEEDUP * shape["period"]
        path = bench.run(f"trim_{setting}", DRIVE, drive_params(setting, shape, tfrac=f"{TRIM_RELEASE:.6e}"),
                         tran(period / TRIM_POINTS, CLOCK_START + TRIM_PERIODS * period), "v(vco)")
        trim = fracdiv_post.tap_shape(path, vdd)
        shape["command_duty"] = 2 * shape["duty"] - trim["duty"]
        shape["drive_rise"], shape["drive_fall"] = trim["rise"], trim["fall"]
        shapes[setting] = shape
    return shapes


def start_runs(bench, shape):
    """The chain started from the inverter at the fastest setting as the chip can start it. The
    chain counts the table's first entry from its release before fdiv first rises."""
    period = DRIVE_SPEEDUP * shape["period"]
    table = fracdiv_sequence.sequence()
    length = table[0] + sum(fracdiv_sequence.start_sequence()) + END_PERIODS

    # STOPPED CLOCK
    # The pulse's first breakpoint cuts the step back from its largest once the clock starts.
    records = {"stopped": bench.run("start_stopped", DRIVE, drive_params("fast", shape, tclock=f"{STOPPED_CLOCK:.6e}"),
                                    tran(drive_step(period), STOPPED_CLOCK + length * period, STOPPED_STEP),
                                    RECORDED, BYPASS)}

    for phase in range(PHASES):
        rise = CLOCK_START + (PHASE_LEAD + phase / PHASES) * period
        records[f"phase{phase}"] = bench.run(f"start_phase{phase}", DRIVE, drive_params("fast", shape, tfrac=f"{rise:.6e}"),
                                             tran(drive_step(period), rise + length * period), RECORDED, BYPASS)

    # FORCED STATE
    # The cells started in the state in which the chain before its start hold counted M - 1 at
    # every period, with the clock at the phase at which that state was taken. No bypass here,
    # because with it the operating point at ff left nodes near mid-supply for the first 50 ps.
    stop = (FORCED_LEAD + sum(fracdiv_sequence.forced_sequence()) + END_PERIODS) * period
    records["forced"] = bench.run("start_forced", DRIVE + ("fracdiv_forced.inc",),
                                  drive_params("fast", shape, tclock=0, early=1),
                                  tran(drive_step(period), stop), RECORDED, extra=RUNNING)
    return records


def sequence_runs(bench, shapes):
    """The sweep, the crossings and at the fastest setting the modulator's largest steps, from the
    inverter; then the modulator's own cycles on the ring at 50 points a period, because the tap's
    edge and the chain's load on it move the delay from the ring's edge to the rise of fdiv."""
    tables = {"fast": fracdiv_sequence.sequence(), "slow": fracdiv_sequence.slow_sequence()}
    records = {}
    step = drive_step(DRIVE_SPEEDUP * shapes["fast"]["period"])
    for setting in SETTINGS:
        period = DRIVE_SPEEDUP * shapes[setting]["period"]
        stop = RELEASE + (tables[setting][0] + sum(tables[setting]) + END_PERIODS) * period
        records[setting] = bench.run(f"drive_{setting}", DRIVE, drive_params(setting, shapes[setting]),
                                     tran(step, stop), RECORDED, BYPASS)
    period = shapes["fast"]["period"]
    mash = fracdiv_sequence.mash_moduli()
    stop = RELEASE + (mash[0] + sum(mash) + END_PERIODS) * period
    records["mash"] = bench.run("mash", RING, ring_params("fast", table=1), tran(period / RING_POINTS, stop), RECORDED)
    return records


def main(argv):
    """The whole bench, or with "starts" only the start runs, which make crossings repeats."""
    before = measure.cpu_seconds()
    vdd = float(environment("SIGNOFF_VDD"))
    bench = Bench("picklock fractional divider bench", environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                  environment("SIGNOFF_DIR"))
    if argv[1:] == ["starts"]:
        shapes = ring_shapes(bench, vdd, ("fast",))
        rows = fracdiv_post.start_figures(start_runs(bench, shapes["fast"]), vdd)
    elif len(argv) == 1:
        shapes = ring_shapes(bench, vdd)
        records = start_runs(bench, shapes["fast"])
        records.update(sequence_runs(bench, shapes))

        # IDLE CURRENT
        # frac_en low holds every cell and the buffer holds the chain's clock low, with the tap
        # held low too, so that no charge couples through the buffer's input.
        idle = bench.run("idle", DRIVE, drive_params("fast", shapes["fast"], frac=0, tclock=f"{2 * IDLE_TIME:.6e}"),
                         tran(IDLE_STEP, IDLE_TIME), "i(vmmd)")
        rows = fracdiv_post.figures(records, shapes, idle, vdd, DRIVE_SPEEDUP)
    else:
        raise LoopError(f"usage: python3 -m picklock.fracdiv_bench [starts], not {' '.join(argv[1:])}")

    for name, value in rows.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    print(f"cpu_s = {measure.cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (LoopError, measure.MeasureError, OSError) as error:
        print(f"fracdiv: {error}", file=sys.stderr)
        sys.exit(1)
