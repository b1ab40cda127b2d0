import sys

from picklock import fracdiv_post, fracdiv_sequence, measure
from picklock.bench_runs import Bench, environment, tran
from picklock.transistor_loop import LoopError

RECORDED = "v(vco) v(fdiv) v(modulus) v(clock) v(xmmd.end2) v(xmmd.start)"
RING = ("fracdiv_ring.inc", "fracdiv_chain.inc", "fracdiv_moduli.inc")
DRIVE = ("tap_drive.inc", "fracdiv_chain.inc", "fracdiv_moduli.inc")
SETTINGS = ("fast", "slow")
DRIVE_LOADS = {"fast": 6e-15, "slow": 20e-15}  # the tap's other loads, edges no faster than the ring's
DRIVE_SPEEDUP = 0.95                     # the probe sees a ring that has not finished its creep
DRIVE_POINTS = 25
RING_POINTS = 50
PROBE_TIME = 24e-9
PROBE_STEP = 10e-12
RELEASE = 2e-9                           # frac_en rises this long into a run
CLOCK_START = 0.5e-9
STOPPED_CLOCK = 1e-6
STOPPED_STEP = 1e-9                      # largest step while nothing switches
PHASES = 4
PHASE_LEAD = 8                           # running clock periods before the first phase
SPARE_PERIODS = 10


def ring_params(setting, **changes):
    params = {"slow": SETTINGS.index(setting), "kick": 1, "table": 0, "frac": 1,
              "tfrac": f"{RELEASE:.6e}", "tclock": 0, "period": 0, "duty": 0, "cdrive": 0}
    params.update(changes)
    return params


def drive_params(setting, shape, **changes):
    params = ring_params(setting, tclock=f"{CLOCK_START:.6e}", period=f"{DRIVE_SPEEDUP * shape['period']:.6e}",
                         duty=f"{shape['duty']:.6f}", cdrive=f"{DRIVE_LOADS[setting]:.3e}")
    params.update(changes)
    return params


def main():
    before = measure.cpu_seconds()
    vdd = float(environment("SIGNOFF_VDD"))
    bench = Bench("picklock fractional divider bench", environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                  environment("SIGNOFF_DIR"))
    lengths = {"fast": sum(fracdiv_sequence.sequence()), "slow": sum(fracdiv_sequence.slow_sequence())}
    start_length = sum(fracdiv_sequence.start_sequence())
    records = {}

    # RING PROBES
    # 24 ns at 10 ps with the chain held give at least seven rises at the slowest setting.
    shapes = {}
    for setting in SETTINGS:
        path = bench.run(f"ring_{setting}", RING, ring_params(setting, frac=0),
                         tran(PROBE_STEP, PROBE_TIME), "v(vco)")
        shapes[setting] = fracdiv_post.tap_shape(path, vdd)

    # MODULUS SEQUENCES FROM THE INVERTER
    for setting in SETTINGS:
        period = DRIVE_SPEEDUP * shapes[setting]["period"]
        stop = RELEASE + (lengths[setting] + 4 * SPARE_PERIODS) * period
        records[setting] = bench.run(f"drive_{setting}", DRIVE, drive_params(setting, shapes[setting]),
                                     tran(period / DRIVE_POINTS, stop), RECORDED)

    # STARTS
    # The stopped clock runs with large steps, which the pulse source's breakpoints cut back once
    # the clock starts.
    fast = shapes["fast"]
    period = DRIVE_SPEEDUP * fast["period"]
    stop = STOPPED_CLOCK + (start_length + SPARE_PERIODS) * period
    records["stopped"] = bench.run("start_stopped", DRIVE,
                                   drive_params("fast", fast, tclock=f"{STOPPED_CLOCK:.6e}"),
                                   tran(period / DRIVE_POINTS, stop, STOPPED_STEP), RECORDED)
    for phase in range(PHASES):
        rise = CLOCK_START + (PHASE_LEAD + phase / PHASES) * period
        stop = rise + (start_length + SPARE_PERIODS) * period
        records[f"phase{phase}"] = bench.run(f"start_phase{phase}", DRIVE,
                                             drive_params("fast", fast, tfrac=f"{rise:.6e}"),
                                             tran(period / DRIVE_POINTS, stop), RECORDED)

    # MODULATOR'S OWN CYCLES ON THE RING
    # At 50 points a period, because the tap's edge and the chain's load on it move the delay
    # from the ring's edge to the rise of fdiv.
    mash_length = sum(fracdiv_sequence.mash_moduli())
    stop = RELEASE + (mash_length + SPARE_PERIODS) * fast["period"]
    records["mash"] = bench.run("mash", RING, ring_params("fast", table=1),
                                tran(fast["period"] / RING_POINTS, stop), RECORDED)

    # IDLE CURRENT
    # frac_en low holds every cell and the buffer holds the chain's clock low, with the ring held
    # too, so that no charge couples through the buffer's input.
    idle = bench.run("idle", RING, ring_params("fast", kick=0, frac=0), tran(10e-12, 12e-9), "i(vmmd)")

    rows = fracdiv_post.figures(records, shapes, idle, vdd, DRIVE_SPEEDUP)
    for name, value in rows.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    print(f"ngspice_cpu_s = {bench.cpu_s:.1f}")
    print(f"cpu_s = {measure.cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, measure.MeasureError, OSError) as error:
        print(f"fracdiv: {error}", file=sys.stderr)
        sys.exit(1)
