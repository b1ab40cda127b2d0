import sys

from picklock import divider_post, fracdiv_post, measure
from picklock.bench_runs import Bench, environment, tran
from picklock.transistor_loop import LoopError

RECORDED = "v(vco) v(fdiv) v(nsel0) v(nsel1)"
RING = ("ring.inc", "divider_chain.inc")
DRIVE = ("tap_drive.inc", "divider_chain.inc")
SETTINGS = ("fast", "slow")
DRIVE_LOADS = {"fast": 8e-15, "slow": 20e-15}
DRIVE_SPEEDUP = 0.95                     # the probe sees a ring that has not finished its creep
DRIVE_POINTS = 25
PROBE_TIMES = {"fast": 12e-9, "slow": 24e-9}  # six rises down to 500 and to 300 MHz
PROBE_STEP = 10e-12
CLOCK_START = 0.5e-9
SCHEDULE = (120, 221, 333)               # clock periods to N = 18, to N = 20 and to the end
UNUSED = 1.0                             # nsel changes after the end of a probe


def ring_params(setting):
    return {"slow": SETTINGS.index(setting), "kick": 1, "t18": UNUSED, "t20": 2 * UNUSED}


def drive_params(setting, shape):
    period = DRIVE_SPEEDUP * shape["period"]
    to18, to20, _ = (CLOCK_START + periods * period for periods in SCHEDULE)
    return {"t18": f"{to18:.6e}", "t20": f"{to20:.6e}",
            "tclock": f"{CLOCK_START:.6e}", "period": f"{period:.6e}", "duty": f"{shape['duty']:.6f}",
            "cdrive": f"{DRIVE_LOADS[setting]:.3e}"}


def main():
    before = measure.cpu_seconds()
    vdd = float(environment("SIGNOFF_VDD"))
    bench = Bench("picklock divider bench", environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                  environment("SIGNOFF_DIR"))

    # RING PROBES
    shapes = {}
    for setting in SETTINGS:
        path = bench.run(f"ring_{setting}", RING, ring_params(setting), tran(PROBE_STEP, PROBE_TIMES[setting]), "v(vco)")
        shapes[setting] = fracdiv_post.tap_shape(path, vdd)

    # RATIO SCHEDULE FROM THE INVERTER
    # The inverter drives the tap's own devices from divider_chain.inc, and cdrive slows its edges
    # to no faster than the ring's. At the fast setting it is 8 fF, because 6 fF left the
    # inverter's rise only 0.8% slower than the ring's at ff, 1.71 V and 125 C.
    records = {}
    for setting in SETTINGS:
        period = DRIVE_SPEEDUP * shapes[setting]["period"]
        stop = CLOCK_START + SCHEDULE[-1] * period
        records[setting] = bench.run(f"drive_{setting}", DRIVE, drive_params(setting, shapes[setting]),
                                     tran(period / DRIVE_POINTS, stop), RECORDED)

    rows = divider_post.figures(records, shapes, vdd, DRIVE_SPEEDUP)
    for name, value in rows.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4g}")
    print(f"ngspice_cpu_s = {bench.cpu_s:.1f}")
    print(f"cpu_s = {measure.cpu_seconds() - before:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LoopError, measure.MeasureError, OSError) as error:
        print(f"divider: {error}", file=sys.stderr)
        sys.exit(1)
