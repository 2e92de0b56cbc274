"""Tuning curve of one oscillator mode."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq


class TuningError(ValueError):
    pass


class TuningCurve:
    """Monotone cubic through measured (vctrl, frequency) points of one mode."""

    def __init__(self, points):
        try:
            data = np.asarray(points, dtype=float)
        except (TypeError, ValueError):
            raise TuningError("points must be (vctrl, frequency) pairs of numbers")
        if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 3:
            raise TuningError("need three or more (vctrl, frequency) pairs")
        if not np.all(np.isfinite(data)):
            raise TuningError("a point is not finite")
        data = data[np.argsort(data[:, 0])]
        voltage, frequency = data[:, 0], data[:, 1]
        if np.any(np.diff(voltage) <= 0):
            raise TuningError("two points share one control voltage")
        step = np.diff(frequency)
        if not (np.all(step > 0) or np.all(step < 0)):
            raise TuningError("frequency is not monotonic in the control voltage")
        self.voltage = voltage
        self.frequency_points = frequency
        self._curve = PchipInterpolator(voltage, frequency)
        self._slope = self._curve.derivative()

    def _check_voltage(self, vctrl):
        if not (self.voltage[0] <= vctrl <= self.voltage[-1]):
            raise TuningError(f"vctrl {vctrl:.4f} V lies outside the measured "
                              f"{self.voltage[0]:.4f} to {self.voltage[-1]:.4f} V")

    def frequency(self, vctrl):
        self._check_voltage(vctrl)
        return float(self._curve(vctrl))

    def gain(self, vctrl):
        """Oscillator gain df/dvctrl in Hz/V."""
        self._check_voltage(vctrl)
        return float(self._slope(vctrl))

    def voltage_for(self, f_target):
        low, high = sorted((self.frequency_points[0], self.frequency_points[-1]))
        if not (low <= f_target <= high):
            raise TuningError(f"{f_target / 1e9:.4f} GHz lies outside the measured "
                              f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz")
        if f_target == self.frequency_points[0]:
            return float(self.voltage[0])
        if f_target == self.frequency_points[-1]:
            return float(self.voltage[-1])
        return float(brentq(lambda v: self._curve(v) - f_target, self.voltage[0], self.voltage[-1],
                            xtol=1e-9))


def lock_voltage(points, f_target):
    """Control voltage at which the fitted curve gives f_target."""
    return TuningCurve(points).voltage_for(f_target)


def gain(points, vctrl):
    """Oscillator gain in Hz/V at vctrl from the fitted curve."""
    return TuningCurve(points).gain(vctrl)
