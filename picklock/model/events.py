import math

import numpy as np

from picklock.model import params as parameters

DIVIDE_RATIOS = (16, 18, 20)
MODULI = range(12, 32)   # fractional divider
SETTLED = 1e-12  # start transient left, below which the ring counts as settled


# FRACTIONAL DIVIDER
def fractional_high_cycles(modulus):
    """VCO cycles from the fractional divider's rise at the load point to its fall."""
    if isinstance(modulus, bool) or not isinstance(modulus, (int, np.integer)) or modulus not in MODULI:
        raise ValueError(f"modulus {modulus!r} is outside {MODULI.start} to {MODULI.stop - 1}")
    p0, p1, p2 = modulus & 1, modulus >> 1 & 1, modulus >> 2 & 1
    # fdiv falls with the last active 2/3 cell's modout, end3 from 16 up and end2 below
    return 4 + 4 * p2 + 2 * p1 + p0 if modulus >= 16 else 4 + 2 * p1 + p0


# TIME FUNCTIONS
# Between two events every node is a constant, a ramp or an exponential, so the VCO frequency is a short
# sum of terms c * s**k * exp(-lam * s) in the time s since the segment began, and its phase integrates
# in closed form.
class Terms:
    __slots__ = ("c", "k", "lam", "_shapes")

    def __init__(self, coefficients=(), powers=(), rates=()):
        self.c, self.k, self.lam = list(coefficients), list(powers), list(rates)
        self._shapes = None

    @classmethod
    def constant(cls, value):
        return cls([float(value)], [0], [0.0])

    @classmethod
    def relaxing(cls, start, final, tau):
        if math.isinf(tau):
            return cls.constant(start)
        return cls([float(final), float(start - final)], [0, 0], [0.0, 1.0 / tau])

    @classmethod
    def ramp(cls, start, slope):
        return cls([float(start), float(slope)], [0, 1], [0.0, 0.0])

    def __add__(self, other):
        return Terms(self.c + other.c, self.k + other.k, self.lam + other.lam)

    def scaled(self, factor):
        factor = float(factor)
        return Terms([c * factor for c in self.c], self.k, self.lam)

    def __mul__(self, other):
        return Terms([a * b for a in self.c for b in other.c], [a + b for a in self.k for b in other.k],
                     [a + b for a in self.lam for b in other.lam])

    def value(self, s):
        return _array_sum([c * s ** k * math.exp(-lam * s) for c, k, lam in zip(self.c, self.k, self.lam)])

    def integral(self, s):
        # terms of one shape share their moment
        if self._shapes is None:
            shapes = list(zip(self.k, self.lam))
            unique = list(dict.fromkeys(shapes))
            where = {shape: index for index, shape in enumerate(unique)}
            self._shapes = unique, [where[shape] for shape in shapes]
        unique, index = self._shapes
        moments = [_moment(k, lam, s) for k, lam in unique]
        return _array_sum([c * moments[i] for c, i in zip(self.c, index)])


def _moment(power, rate, s):
    # Integral of s**k * exp(-lam * s) from 0 to s for k = 0, 1, 2. A short series replaces the closed
    # form where lam * s is small, because the closed form cancels to nothing there.
    product = rate * s
    if product == 0:
        return s ** (power + 1) * (1.0 / (power + 1))   # the series' first term alone
    if product < 1e-3:
        series = 0.0
        for n in range(6):
            series += (-product) ** n / math.factorial(n) / (power + n + 1)
        return s ** (power + 1) * series
    if power == 0:
        return -math.expm1(-product) / rate
    if power == 1:
        return (1 - math.exp(-product) * (1 + product)) / rate ** 2
    return (2 - math.exp(-product) * (product * product + 2 * product + 2)) / rate ** 3


def _array_sum(values, block=128):
    # Sums in the pairwise order of numpy's sum over a float array, with eight running sums, so that the
    # lock times and records stay the same to the last bit as with the terms in arrays. Python's own sum()
    # compensates its rounding and so gives other last bits.
    count = len(values)
    if count < 8:
        total = 0.0
        for value in values:
            total += value
        return total
    if count > block:
        half = count // 2
        half -= half % 8
        return _array_sum(values[:half]) + _array_sum(values[half:])
    lanes = list(values[:8])
    end = count - count % 8
    for start in range(8, end, 8):
        for lane in range(8):
            lanes[lane] += values[start + lane]
    total = ((lanes[0] + lanes[1]) + (lanes[2] + lanes[3])) + ((lanes[4] + lanes[5]) + (lanes[6] + lanes[7]))
    for value in values[end:]:
        total += value
    return total


# RING START
# The ring starts in two parts: the fast start itself, and a slow creep of a few tenths of a percent
# that lasts through the first microsecond and that a loop closed soon after en_vco has to follow.
def start_parts(params, band, age):
    """Shares of the final frequency that a ring of one band started age ago still lacks, each with its
    time constant."""
    vco = params["vco"]
    fast, slow = vco["settle_s"] / math.log(200.0), vco["creep_tau_s"][band]
    parts = [(math.exp(-age / fast), fast), (vco["creep"][band] * math.exp(-age / slow), slow)]
    return [(left, tau) for left, tau in parts if abs(left) > SETTLED]


def start_share(params, band, age):
    """Frequency of a ring of one band started age ago as a share of its final frequency."""
    return math.prod(1 - left for left, _ in start_parts(params, band, age))


# EVENT MODEL
class EventModel:
    def __init__(self, params, nsel):
        self.params = parameters.validate(params)
        pump = params["pump"]
        self.vdd = params["vdd_v"]
        self.vcm = params["vcm_v"]
        self.taps = list(params["taps_v"])
        self.quadratic = np.array([np.polyfit(self.taps, row, 2) for row in params["vco"]["f_tap_hz"]])
        self.kp = np.array(params["vco"]["kp_hz_per_v"])
        self.ip = np.array(pump["ip_a"])
        self.ii = np.array(pump["ii_a"])
        self.ci = pump["ci_f"]
        self.cprop = pump["cp_f"] + pump["cprop_f"]
        self.filter_tau = pump["rp_ohm"] * self.cprop
        self.tap_tau = params["taps"]["settle_tau_s"]
        # The vprop switch is taken to have the same resistance as the vint path, so it settles faster
        # in the ratio of the two capacitances.
        self.prop_force_tau = self.tap_tau * self.cprop / self.ci
        self.offset = pump["offset_s"]
        self.reset_pulse = pump["reset_pulse_s"]
        self.pfd_delay = params["pfd"]["delay_s"]

        self.now = 0.0
        self.vint = self.vcm
        self.vprop = self.vcm
        self.phase_error_s = None
        self.phase_errors = []  # (reference edge time, divider less reference) for every PFD pair

        self.en_bias = self.en_vco = self.en_pump = 0
        self.band = 32
        self.iptrim = 0
        self.cal_force = 0
        self.cal_tap = 1
        self.nsel = nsel
        self.modulus = None         # fractional divider's next period, None on the integer divider
        self.ring_on_time = None

        # divider, counted in VCO cycles
        self.vco_cycles = 0.0
        self.fdiv = 0
        self.next_rise = self.divide_ratio * (1 - self.duty)
        self.next_fall = math.inf
        self.periods = []           # (rising edge time, its period in VCO cycles)

        # PFD
        self.pending_ref = []
        self.pending_div = []
        self.up = self.dn = False
        self.up_time = self.dn_time = None
        self.reset_end = None

    @property
    def divide_ratio(self):
        if self.nsel not in (0, 1, 2):
            raise ValueError(f"nsel {self.nsel} selects no divide ratio")
        return DIVIDE_RATIOS[self.nsel]

    @property
    def duty(self):
        return self.params["divider"]["duty"][self.nsel]

    def set_modulus(self, modulus):
        """Length of the fractional divider's period that starts at the next rising edge, or None
        for the integer divider."""
        if modulus is not None and (isinstance(modulus, bool) or int(modulus) != modulus or modulus not in MODULI):
            raise ValueError(f"modulus {modulus} is outside {MODULI.start} to {MODULI.stop - 1}")
        self.modulus = None if modulus is None else int(modulus)

    # CONTROLS
    def set_controls(self, en_bias, en_vco, en_pump, band, nsel, iptrim, cal_force, cal_tap):
        values = [int(v) for v in (en_bias, en_vco, en_pump, band, nsel, iptrim, cal_force, cal_tap)]
        en_bias, en_vco, en_pump, band, nsel, iptrim, cal_force, cal_tap = values
        if not 0 <= band < 64 or not 0 <= iptrim < 32 or not 0 <= cal_tap < 3 or nsel not in (0, 1, 2):
            raise ValueError(f"control out of range: band {band}, iptrim {iptrim}, cal_tap {cal_tap}, nsel {nsel}")
        ring_was_on = self.ring_running
        self.en_bias, self.en_vco, self.en_pump = en_bias, en_vco, en_pump
        if not en_pump:
            # The PFD's flip-flops are held reset while en_pump is low, as the transistors' reset gate holds them.
            self.up = self.dn = False
            self.reset_end = None
        self.band, self.nsel, self.iptrim = band, nsel, iptrim
        self.cal_force, self.cal_tap = cal_force, cal_tap
        if self.ring_running and not ring_was_on:
            self.ring_on_time = self.now
        elif not self.ring_running:
            self.ring_on_time = None

    @property
    def ring_running(self):
        return bool(self.en_bias and self.en_vco)

    @property
    def pumps_running(self):
        return bool(self.en_bias and self.en_pump)

    # SEGMENT BETWEEN EVENTS
    def _pump_currents(self):
        if not self.pumps_running:
            return 0.0, 0.0
        direction = int(self.up) - int(self.dn)
        return direction * self.ii[self.iptrim], direction * self.ip[self.iptrim]

    def _node_functions(self):
        integral_current, proportional_current = self._pump_currents()
        forced = self.cal_force and self.en_bias
        if forced:
            tau = self.tap_tau
            vint = Terms.relaxing(self.vint, self.taps[self.cal_tap] + integral_current * tau / self.ci, tau)
        else:
            vint = Terms.ramp(self.vint, integral_current / self.ci)
        rate = 1 / self.filter_tau + (1 / self.prop_force_tau if forced else 0.0)
        tau = 1 / rate
        vprop = Terms.relaxing(self.vprop - self.vcm, proportional_current * tau / self.cprop, tau)
        return vint, vprop

    def _frequency_function(self, vint, vprop):
        if not self.ring_running:
            return None
        c2, c1, c0 = self.quadratic[self.band]
        frequency = Terms.constant(c0) + vint.scaled(c1) + (vint * vint).scaled(c2) + vprop.scaled(self.kp[self.band])
        for left, tau in start_parts(self.params, self.band, self.now - self.ring_on_time):
            frequency = frequency * Terms([1.0, -left], [0, 0], [0.0, 1 / tau])
        return frequency

    def _crossing(self, frequency, cycles, length):
        # Time within the segment at which the VCO has run the given cycles, or None past its end.
        if frequency is None:
            return None
        if cycles <= 0:
            return 0.0
        total = frequency.integral(length)
        if total < cycles:
            return None
        low, high = 0.0, length
        s = length * cycles / total if total > 0 else length / 2
        for _ in range(60):
            error = frequency.integral(s) - cycles
            if error > 0:
                high = s
            else:
                low = s
            if high - low < 1e-16:
                break
            slope = frequency.value(s)
            step = s - error / slope if slope > 0 else None
            s = step if step is not None and low < step < high else 0.5 * (low + high)
        return high

    def _move_to(self, time, vint, vprop, frequency):
        s = time - self.now
        if frequency is not None:
            self.vco_cycles += frequency.integral(s)
        self.vint = min(max(vint.value(s), 0.0), self.vdd)
        self.vprop = min(max(self.vcm + vprop.value(s), 0.0), self.vdd)
        self.now = time

    # PHASE DETECTOR
    def _pfd_input(self, which, time):
        if self.reset_end is not None or not self.en_pump:
            return
        if which == "ref" and not self.up:
            self.up, self.up_time = True, time
        elif which == "div" and not self.dn:
            self.dn, self.dn_time = True, time
        if self.up and self.dn:
            self.reset_end = time + self.reset_pulse
            self.phase_error_s = self.dn_time - self.up_time
            self.phase_errors.append((self.up_time - self.pfd_delay, self.phase_error_s))

    def _pfd_reset(self):
        self.up = self.dn = False
        self.reset_end = None
        # The pumps' fixed charge is lumped into one kick on Ci a cycle, sized so that the locked loop
        # settles exactly at the fitted static phase error at every trim code.
        if self.pumps_running:
            self.vint = max(self.vint - self.ii[self.iptrim] * self.offset / self.ci, 0.0)

    # STEPPING
    def advance(self, t_end, reference_edges, pause_after_fall=False):
        """Run to t_end and return the fdiv transitions. With pause_after_fall it returns early just
        after a falling edge, so that the next modulus can be set before the next rising edge."""
        if t_end < self.now:
            raise ValueError(f"advance to {t_end} s is before the model time {self.now} s")
        for edge in reference_edges:
            if not self.now - 1e-15 < edge <= t_end + 1e-15:
                raise ValueError(f"reference edge {edge} s is outside ({self.now}, {t_end}] s")
            self.pending_ref.append(edge + self.pfd_delay)
        self.pending_ref.sort()
        transitions = []

        while True:
            fixed = [(t_end, "end")]
            if self.pending_ref:
                fixed.append((self.pending_ref[0], "ref"))
            if self.pending_div:
                fixed.append((self.pending_div[0], "div"))
            if self.reset_end is not None:
                fixed.append((self.reset_end, "reset"))
            time, kind = min(fixed, key=lambda item: item[0])
            if time > t_end:
                time, kind = t_end, "end"

            vint, vprop = self._node_functions()
            frequency = self._frequency_function(vint, vprop)
            target = min(self.next_rise, self.next_fall)
            crossing = self._crossing(frequency, target - self.vco_cycles, time - self.now)
            if crossing is not None and self.now + crossing <= time:
                self._move_to(self.now + crossing, vint, vprop, frequency)
                self.vco_cycles = target
                if target == self.next_rise:
                    self.fdiv = 1
                    if self.modulus is None:
                        length = self.divide_ratio
                        self.next_fall = target + length * self.duty
                    else:
                        length = self.modulus
                        self.next_fall = target + fractional_high_cycles(length)
                    self.next_rise = target + length
                    self.periods.append((self.now, length))
                    self.pending_div.append(self.now + self.pfd_delay)
                else:
                    self.fdiv = 0
                    self.next_fall = math.inf
                transitions.append((self.now, self.fdiv))
                if pause_after_fall and not self.fdiv:
                    break
                continue

            self._move_to(max(time, self.now), vint, vprop, frequency)
            if kind == "end":
                break
            if kind == "ref":
                self._pfd_input("ref", self.pending_ref.pop(0))
            elif kind == "div":
                self._pfd_input("div", self.pending_div.pop(0))
            else:
                self._pfd_reset()
        return transitions

    def frequency_hz(self):
        if not self.ring_running:
            return 0.0
        c2, c1, c0 = self.quadratic[self.band]
        static = c0 + c1 * self.vint + c2 * self.vint ** 2 + self.kp[self.band] * (self.vprop - self.vcm)
        return static * start_share(self.params, self.band, self.now - self.ring_on_time)


# QUANTIZATION
def quantization_term(moduli, ratio, ref_period_s):
    """Displacement (s) of the divider edge that ends each period of a modulus sequence, against
    edges every ratio VCO cycles from the sequence's first edge, with the VCO at ratio times the
    reference. A longer modulus delays the edge, so the term has the sign of the phase error."""
    try:
        lengths = np.asarray(moduli, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the modulus sequence is not a list of numbers: {error}") from error
    if lengths.ndim != 1 or len(lengths) == 0:
        raise ValueError("the modulus sequence is empty or not a list of numbers")
    if not np.all(np.isfinite(lengths)) or np.any(lengths != np.round(lengths)):
        raise ValueError("the modulus sequence holds a value that is not a whole number")
    if np.any(lengths < MODULI.start) or np.any(lengths > MODULI.stop - 1):
        raise ValueError(f"the modulus sequence leaves {MODULI.start} to {MODULI.stop - 1}")
    if not (math.isfinite(ratio) and MODULI.start <= ratio <= MODULI.stop - 1):
        raise ValueError(f"ratio {ratio} is outside the fractional divider's range")
    if not (math.isfinite(ref_period_s) and ref_period_s > 0):
        raise ValueError(f"reference period {ref_period_s} s is not a positive time")
    return np.cumsum(lengths - ratio) * ref_period_s / ratio


# LOCKED-LOOP PHASE STEP
def on_frequency_vint(params, nsel, band):
    c2, c1, c0 = np.polyfit(params["taps_v"], params["vco"]["f_tap_hz"][band], 2)
    target = DIVIDE_RATIOS[nsel] / params["ref_period_s"]
    roots = [r.real for r in np.roots([c2, c1, c0 - target]) if abs(r.imag) < 1e-9 and 0 <= r.real <= params["vdd_v"]]
    if not roots:
        raise ValueError(f"band {band} does not reach {target / 1e6:.1f} MHz between 0 V and VDD")
    return min(roots, key=lambda root: abs(root - params["taps_v"][1]))


def phase_step_response(params, nsel, band, iptrim, vint_v, initial_error_s, cycles, ring_age_s=math.inf):
    """Per-cycle phase error (s) of the locked loop started on frequency with a phase error.

    ring_age_s is the time from en_vco to the first reference edge, so that a ring still creeping
    after its start goes on creeping through the response."""
    if vint_v is None:
        vint_v = on_frequency_vint(params, nsel, band)
    period = params["ref_period_s"]
    first_reference = period / 2 + max(0.0, -initial_error_s)
    model = EventModel(params, nsel)
    model.set_controls(1, 1, 1, band, nsel, iptrim, 0, 1)
    model.ring_on_time = first_reference - ring_age_s
    model.vint = vint_v

    # Put the first divider edge at the wanted distance from the first reference edge, counting the
    # cycles of a ring that may still be creeping.
    vint, vprop = model._node_functions()
    model.next_rise = model._frequency_function(vint, vprop).integral(first_reference + initial_error_s)
    model.next_fall = math.inf

    edges = [first_reference + k * period for k in range(cycles)]
    model.advance(edges[-1] + period / 2, edges)
    errors = np.array([error for _, error in model.phase_errors[:cycles]])
    if len(errors) < cycles:
        raise RuntimeError(f"the loop gave {len(errors)} phase comparisons in {cycles} reference cycles")
    return errors
