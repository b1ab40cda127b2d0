import json
import math

# Every figure is in SI units. Phase error is the divider edge less the reference edge.
SCHEMA = {
    "corner": str,
    "vdd_v": float,
    "ref_period_s": float,
    "taps_v": list,           # low, middle and high window tap at this corner
    "vcm_v": float,
    "vco": {
        "f_tap_hz": list,     # 64 bands, each [f at low tap, middle tap, high tap], vprop at vcm
        "kp_hz_per_v": list,  # 64 bands, proportional gain at the middle tap
        "settle_s": float,    # ring within 0.5% of its final frequency after en_vco, its creep apart
        "creep": list,        # 64 bands, slow part of the start as a share of the final frequency at en_vco
        "creep_tau_s": list,  # 64 bands
    },
    "pump": {
        "ip_a": list,         # 32 trim codes
        "ii_a": list,         # 32 trim codes
        "rp_ohm": float,
        "cp_f": float,        # Cp from vprop to vcm
        "cprop_f": float,     # varactor wells and wiring on vprop to ground
        "ci_f": float,        # Ci with the varactor wells and wiring on vint
        "offset_s": float,    # static phase error of the locked loop, no trim
        "reset_pulse_s": float,
    },
    "pfd": {
        "delay_s": float,     # reference edge to pump current
    },
    "taps": {
        "settle_tau_s": float,  # vint settling onto a tap under cal_force, whole of Ci switched
    },
    "divider": {
        "duty": list,         # fdiv high time over period, N = 16, 18, 20
    },
}


class ParameterError(ValueError):
    """A parameter set that is missing a value or holds one of the wrong kind."""


def _check(value, schema, path):
    if isinstance(schema, dict):
        if not isinstance(value, dict):
            raise ParameterError(f"{path} is not a table")
        for key, kind in schema.items():
            if key not in value:
                raise ParameterError(f"{path}.{key} is missing")
            _check(value[key], kind, f"{path}.{key}")
        return
    if schema is float:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path} = {value!r} is not a finite number")
    elif not isinstance(value, schema):
        raise ParameterError(f"{path} is not a {schema.__name__}")


def validate(params):
    _check(params, SCHEMA, "params")
    vco, pump = params["vco"], params["pump"]
    if len(params["taps_v"]) != 3 or len(params["divider"]["duty"]) != 3:
        raise ParameterError("taps_v and divider.duty need three values")
    if len(vco["f_tap_hz"]) != 64 or any(len(row) != 3 for row in vco["f_tap_hz"]):
        raise ParameterError("vco.f_tap_hz needs 64 rows of three frequencies")
    if len(vco["kp_hz_per_v"]) != 64:
        raise ParameterError("vco.kp_hz_per_v needs 64 values")
    if len(vco["creep"]) != 64 or len(vco["creep_tau_s"]) != 64:
        raise ParameterError("vco.creep and vco.creep_tau_s need 64 values")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in vco["creep"]):
        raise ParameterError("a band's creep is not a finite number")
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in vco["creep_tau_s"]):
        raise ParameterError("a band's creep time constant is not a positive number")
    if len(pump["ip_a"]) != 32 or len(pump["ii_a"]) != 32:
        raise ParameterError("pump.ip_a and pump.ii_a need 32 values")
    numbers = [f for row in vco["f_tap_hz"] for f in row] + pump["ip_a"] + pump["ii_a"]
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in numbers):
        raise ParameterError("a frequency or pump current is not a positive number")
    return params


def load(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    return validate(params)


def dump(params, path):
    with open(path, "w") as handle:
        json.dump(validate(params), handle, indent=1)
        handle.write("\n")
