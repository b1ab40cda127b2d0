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
DRIVE_POINTS = 10                        # the pulse's breakpoints and the chain's edges set the step
BYPASS = "bypass=1"                      # no pump, whose currents bypass upsets, and no ring
TRIM_PERIODS = 14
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
PHASE_LEAD = 3                           # running clock periods before the first phase
SPARE_PERIODS = 25                       # the first rise comes at the first load point after the release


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


def ring_shapes(bench, vdd, settings=SETTINGS):
    """Period, duty cycle and edges of the loaded ring's tap, with the chain held, and the pulse's
    duty cycle that gives the inverter the ring's. The inverter's edges differ from each other
    (its fall is up to 1.7 times its rise at ss), so a short run with the chain held measures the
    inverter's duty cycle and the pulse is corrected by the difference."""
    shapes = {}
    for setting in settings:
        path = bench.run(f"ring_{setting}", RING, ring_params(setting, frac=0), tran(PROBE_STEPS[setting], PROBE_TIMES[setting]), "v(vco)")
        shape = fracdiv_post.tap_shape(path, vdd)
        shape["command_duty"] = shape["duty"]
        period = DRIVE_SPEEDUP * shape["period"]
        path = bench.run(f"trim_{setting}", DRIVE, drive_params(setting, shape, frac=0),
                         tran(period / 25, CLOCK_START + TRIM_PERIODS * period), "v(vco)")
        shape["command_duty"] = 2 * shape["duty"] - fracdiv_post.tap_shape(path, vdd)["duty"]
        shapes[setting] = shape
    return shapes


def start_runs(bench, shape):
    """The chain started from the inverter at the fastest setting as the chip can start it. The
    stopped clock runs with large steps, which the pulse source's breakpoints cut back once the
    clock starts."""
    period = DRIVE_SPEEDUP * shape["period"]
    length = sum(fracdiv_sequence.start_sequence())
    stop = STOPPED_CLOCK + (length + SPARE_PERIODS) * period
    records = {"stopped": bench.run("start_stopped", DRIVE, drive_params("fast", shape, tclock=f"{STOPPED_CLOCK:.6e}"),
                                    tran(period / DRIVE_POINTS, stop, STOPPED_STEP), RECORDED, BYPASS)}
    for phase in range(PHASES):
        rise = CLOCK_START + (PHASE_LEAD + phase / PHASES) * period
        stop = rise + (length + SPARE_PERIODS) * period
        records[f"phase{phase}"] = bench.run(f"start_phase{phase}", DRIVE, drive_params("fast", shape, tfrac=f"{rise:.6e}"),
                                             tran(period / DRIVE_POINTS, stop), RECORDED, BYPASS)

    # FORCED STATE
    # The cells started in the state in which the chain before its start hold counted M - 1 at
    # every period, with the clock at the phase at which that state was taken. No bypass here,
    # because with it the operating point at ff left nodes near mid-supply for the first 50 ps.
    stop = (sum(fracdiv_sequence.forced_sequence()) + SPARE_PERIODS) * period
    records["forced"] = bench.run("start_forced", DRIVE + ("fracdiv_forced.inc",),
                                  drive_params("fast", shape, tclock=0, early=1),
                                  tran(period / DRIVE_POINTS, stop), RECORDED, extra=RUNNING)
    return records


def sequence_runs(bench, shapes):
    """The sweep, the crossings and at the fastest setting the modulator's largest steps, from the
    inverter; then the modulator's own cycles on the ring at 50 points a period, because the tap's
    edge and the chain's load on it move the delay from the ring's edge to the rise of fdiv."""
    lengths = {"fast": sum(fracdiv_sequence.sequence()), "slow": sum(fracdiv_sequence.slow_sequence())}
    records = {}
    for setting in SETTINGS:
        period = DRIVE_SPEEDUP * shapes[setting]["period"]
        stop = RELEASE + (lengths[setting] + SPARE_PERIODS) * period
        records[setting] = bench.run(f"drive_{setting}", DRIVE, drive_params(setting, shapes[setting]),
                                     tran(period / DRIVE_POINTS, stop), RECORDED, BYPASS)
    period = shapes["fast"]["period"]
    stop = RELEASE + (sum(fracdiv_sequence.mash_moduli()) + SPARE_PERIODS) * period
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
        # frac_en low holds every cell and the buffer holds the chain's clock low, with the ring
        # held too, so that no charge couples through the buffer's input.
        idle = bench.run("idle", RING, ring_params("fast", kick=0, frac=0), tran(10e-12, IDLE_TIME), "i(vmmd)")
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
