import bisect
import math
from dataclasses import dataclass


@dataclass
class Cycle:
    vco_hz: float
    tap_hz: float
    phase_error_s: float
    up_s: float
    dn_s: float
    vctrl_v: float
    slip: bool
    time_s: float


class Filter:
    """R2 in series with C1, C2 in shunt, advanced exactly for a constant pump current."""

    def __init__(self, parameters, vctrl_v):
        p = parameters
        self.r2 = p.r2_ohm
        self.c1 = p.c1_f
        self.c2 = p.c2_f
        self.capacitance = p.c1_f + p.c2_f
        self.tau = p.r2_ohm * p.c1_f * p.c2_f / self.capacitance
        self.vctrl = vctrl_v
        self.v1 = vctrl_v

    def _decay(self, duration):
        return math.exp(-duration / self.tau) if self.tau > 0 else 0.0

    def difference_limit(self, current):
        return current * self.r2 * self.c1 / self.capacitance

    def advance(self, current, duration):
        charge = self.c1 * self.v1 + self.c2 * self.vctrl + current * duration
        limit = self.difference_limit(current)
        difference = limit + (self.vctrl - self.v1 - limit) * self._decay(duration)
        self.vctrl = (charge + self.c1 * difference) / self.capacitance
        self.v1 = (charge - self.c2 * difference) / self.capacitance

    def excursion_integral(self, current, duration):
        """Integral over the next duration of vctrl minus its present value."""
        limit = self.difference_limit(current)
        start = self.vctrl - self.v1
        settle = duration - self.tau * (1 - self._decay(duration))
        return (current * duration ** 2 / 2 + self.c1 * (limit - start) * settle) / self.capacitance

    def excursion(self, current, duration):
        limit = self.difference_limit(current)
        start = self.vctrl - self.v1
        return (current * duration + self.c1 * (limit - start) * (1 - self._decay(duration))) / self.capacitance

    def tie(self, level, duration):
        """vctrl tied to level through the hold switch while C1 charges towards it through R2."""
        self.vctrl = level
        self.v1 = level + (self.v1 - level) * math.exp(-duration / (self.r2 * self.c1))

    def clip(self, limits):
        if limits is not None:
            low, high = limits
            self.vctrl = min(max(self.vctrl, low), high)
            self.v1 = min(max(self.v1, low), high)


class Detector:
    """Tri-state PFD whose reset holds both outputs for reset_pulse_s and loses any edge that comes meanwhile."""

    def __init__(self, reset_pulse_s):
        self.reset_pulse = reset_pulse_s
        self.up_since = None
        self.dn_since = None
        self.reset_end = None
        self.finished = []

    def _edge(self, time, which):
        if self.reset_end is not None:
            return
        if which == "up" and self.up_since is None:
            self.up_since = time
        if which == "dn" and self.dn_since is None:
            self.dn_since = time
        if self.up_since is not None and self.dn_since is not None:
            self.reset_end = time + self.reset_pulse

    def reference(self, time):
        self._edge(time, "up")

    def feedback(self, time):
        self._edge(time, "dn")

    def finish_reset(self):
        end = self.reset_end
        self.finished.append((end - self.up_since, end - self.dn_since))
        self.up_since = self.dn_since = self.reset_end = None


class Loop:
    """Phase-domain loop stepped one reference cycle at a time, with the pump charge resolved inside the cycle."""

    def __init__(self, parameters, tuning, vctrl_limits=None, frequency_offset_hz=0.0, phase_error_s=0.0,
                 vctrl_v=None, release_delay_s=0.0, extrapolate=False):
        self.parameters = parameters
        self.extrapolate = extrapolate
        self.tuning = tuning
        self.vctrl_limits = vctrl_limits
        self.frequency_offset_hz = frequency_offset_hz
        self.release_delay_s = release_delay_s
        self.period = 1 / parameters.reference_hz
        self.divide = parameters.divide
        self.filter = Filter(parameters, parameters.vmid_v if vctrl_v is None else vctrl_v)
        self.filter.clip(vctrl_limits)
        self.detector = Detector(parameters.reset_pulse_s)
        self.time = 0.0
        self.band = None
        self.divider_held = False
        self.last_feedback = None
        self.curves = {band: (list(tuning.levels(band)), list(tuning.frequency(band, tuning.levels(band))))
                       for band in tuning.bands}

        # divider phase in VCO cycles since the last fb edge and the phase of the next one, set on the first cycle
        self.phase = None
        self.target = None
        self.advanced = 0.0
        self.start_error = phase_error_s
        if phase_error_s < 0:
            self.detector.feedback(phase_error_s)
            self.last_feedback = phase_error_s

    def _curve(self, band, vctrl):
        """Frequency and slope at vctrl, flat beyond the table's ends unless extrapolate is set."""
        levels, frequencies = self.curves[band]
        if self.extrapolate:
            index = min(max(bisect.bisect_right(levels, vctrl) - 1, 0), len(levels) - 2)
            slope = (frequencies[index + 1] - frequencies[index]) / (levels[index + 1] - levels[index])
            return frequencies[index] + slope * (vctrl - levels[index]) + self.frequency_offset_hz, slope
        if vctrl <= levels[0]:
            return frequencies[0] + self.frequency_offset_hz, 0.0
        if vctrl >= levels[-1]:
            return frequencies[-1] + self.frequency_offset_hz, 0.0
        index = bisect.bisect_right(levels, vctrl) - 1
        slope = (frequencies[index + 1] - frequencies[index]) / (levels[index + 1] - levels[index])
        return frequencies[index] + slope * (vctrl - levels[index]) + self.frequency_offset_hz, slope

    def _frequency(self, band, vctrl):
        return self._curve(band, vctrl)[0]

    def _segment(self, current, duration, hold):
        """Advance the filter and divider phase by duration, or stop at the next fb edge inside it."""
        target = math.inf if self.divider_held else self.target
        frequency, slope = self._curve(self.band, self.filter.vctrl)
        if hold or current == 0.0 and self.filter.vctrl == self.filter.v1:
            slope = 0.0

        def advance(elapsed):
            if slope == 0.0:
                return frequency * elapsed
            return frequency * elapsed + slope * self.filter.excursion_integral(current, elapsed)

        remaining = target - self.phase
        edge = False
        # an edge within a femtosecond of the segment's end is taken, so that rounding never skips one
        if advance(duration) >= remaining - 1e-15 * frequency:
            elapsed = remaining / frequency
            for _ in range(8):
                if slope == 0.0:
                    break
                rate = frequency + slope * self.filter.excursion(current, elapsed)
                correction = (advance(elapsed) - remaining) / rate
                elapsed -= correction
                if abs(correction) < 1e-16:
                    break
            duration = min(max(elapsed, 0.0), duration)
            edge = True

        if edge:
            self.advanced += remaining
            self.phase = 0.0
            self.target = self.divide
        else:
            step = min(advance(duration), remaining)
            self.advanced += step
            self.phase += step
        if hold:
            self.filter.tie(self.parameters.vmid_v, duration)
        else:
            self.filter.advance(current, duration)
            self.filter.clip(self.vctrl_limits)
        return duration, edge

    def cycle(self, band, hold, pump_en, div_reset):
        p = self.parameters
        if band not in self.tuning.bands:
            raise ValueError(f"no band {band} in the tuning table")
        self.band = band
        start_time = self.time
        if self.phase is None:
            self.phase = -self.start_error * self._frequency(band, self.filter.vctrl)
            self.target = 0.0 if self.start_error >= 0 else self.divide
        self.advanced = 0.0
        released = self.divider_held and not div_reset
        if released:
            # the divider restarts on this reference edge, so its first fb edge comes N VCO cycles
            # and its own release delay later
            frequency = self._frequency(band, self.filter.vctrl)
            self.phase = -self.release_delay_s * frequency
            self.target = self.divide
        self.divider_held = div_reset
        if div_reset:
            self.last_feedback = None

        self.detector.finished = []
        self.detector.reference(start_time)
        nearest_feedback = self.last_feedback
        next_feedback = None

        elapsed = 0.0
        while elapsed < self.period:
            if self.detector.reset_end is not None:
                stop = min(self.detector.reset_end - start_time, self.period)
            else:
                stop = self.period
            up = self.detector.up_since is not None
            dn = self.detector.dn_since is not None
            current = (p.pump_up_a * up - p.pump_dn_a * dn) if pump_en else 0.0

            duration, edge = self._segment(current, max(stop - elapsed, 0.0), hold)
            elapsed += duration
            now = start_time + elapsed
            if edge:
                self.last_feedback = now
                if next_feedback is None:
                    next_feedback = now
                self.detector.feedback(now)
            if self.detector.reset_end is not None and now >= self.detector.reset_end - 1e-18:
                self.detector.finish_reset()
            if not edge and duration == 0.0 and stop >= self.period:
                break

        end_time = start_time + self.period
        self.time = end_time
        vco_hz = self.advanced / self.period

        # pulses that ended in this cycle, and any that has stayed open all of it
        up_s = max((up for up, _ in self.detector.finished), default=0.0)
        dn_s = max((dn for _, dn in self.detector.finished), default=0.0)
        if self.detector.up_since is not None and self.detector.up_since <= start_time:
            up_s = max(up_s, end_time - self.detector.up_since)
        if self.detector.dn_since is not None and self.detector.dn_since <= start_time:
            dn_s = max(dn_s, end_time - self.detector.dn_since)

        candidates = [edge - start_time for edge in (nearest_feedback, next_feedback) if edge is not None]
        # no phase error while the divider is held or before its first fb edge
        phase_error = min(candidates, key=abs) if candidates and not self.divider_held else math.nan

        low, high = p.vctrl_window_v
        vctrl = self.filter.vctrl
        slip = max(up_s, dn_s) > p.reset_pulse_s + p.slip_threshold_s or not low <= vctrl <= high
        return Cycle(vco_hz, vco_hz / 16, phase_error, up_s, dn_s, vctrl, bool(slip), start_time)
