import csv
import math

import numpy as np

from .parameters import ParameterError

COLUMNS = ("band", "vctrl_v", "frequency_hz")


class TuningTable:
    """Frequency of each band against vctrl, linear between the table's levels and flat beyond its ends."""

    def __init__(self, band, vctrl_v, frequency_hz):
        band = np.asarray(band)
        vctrl_v = np.asarray(vctrl_v, dtype=float)
        frequency_hz = np.asarray(frequency_hz, dtype=float)
        if not band.shape == vctrl_v.shape == frequency_hz.shape or band.ndim != 1 or band.size == 0:
            raise ParameterError("tuning table: band, vctrl_v and frequency_hz must be equal, non-empty rows")
        if not np.all(np.isfinite(vctrl_v)) or not np.all(np.isfinite(frequency_hz)):
            raise ParameterError("tuning table: a vctrl_v or frequency_hz value is not finite")
        if np.any(frequency_hz <= 0):
            raise ParameterError("tuning table: a frequency_hz value is not positive")
        if not np.all(np.equal(np.mod(band, 1), 0)) or np.any(band < 0):
            raise ParameterError("tuning table: a band is not a whole number from 0")

        band = band.astype(int)
        self.bands = tuple(int(code) for code in np.unique(band))
        if self.bands != tuple(range(len(self.bands))):
            missing = sorted(set(range(max(self.bands) + 1)) - set(self.bands))
            raise ParameterError(f"tuning table: band {missing[0]} has no rows")

        self._levels = {}
        self._frequencies = {}
        for code in self.bands:
            rows = band == code
            order = np.argsort(vctrl_v[rows])
            levels = vctrl_v[rows][order]
            if levels.size < 2:
                raise ParameterError(f"tuning table: band {code} has fewer than two vctrl levels")
            if np.any(np.diff(levels) <= 0):
                raise ParameterError(f"tuning table: band {code} repeats a vctrl level")
            self._levels[code] = levels
            self._frequencies[code] = frequency_hz[rows][order]

    @classmethod
    def from_grid(cls, vctrl_v, frequency_hz):
        """One row of frequencies a band, all at the same vctrl levels."""
        vctrl_v = np.asarray(vctrl_v, dtype=float)
        frequency_hz = np.atleast_2d(np.asarray(frequency_hz, dtype=float))
        if frequency_hz.shape[1] != vctrl_v.size:
            raise ParameterError("tuning table: a band's row does not match the vctrl levels")
        bands = np.repeat(np.arange(frequency_hz.shape[0]), vctrl_v.size)
        return cls(bands, np.tile(vctrl_v, frequency_hz.shape[0]), frequency_hz.ravel())

    @classmethod
    def linear(cls, top_hz, step_hz, gain_hz_per_v, vmid_v=0.9, bands=32, levels=(0.4, 0.9, 1.4)):
        """Evenly spaced bands, band 0 at top_hz at vmid and each higher code step_hz slower."""
        levels = np.asarray(levels, dtype=float)
        centre = top_hz - step_hz * np.arange(bands)
        return cls.from_grid(levels, centre[:, None] + gain_hz_per_v * (levels[None, :] - vmid_v))

    @classmethod
    def from_csv(cls, path):
        try:
            with open(path, newline="") as file:
                rows = list(csv.reader(file))
        except OSError as error:
            raise ParameterError(f"{path}: {error.strerror}") from error
        if not rows or tuple(cell.strip() for cell in rows[0]) != COLUMNS:
            raise ParameterError(f"{path}: the first line must be {','.join(COLUMNS)}")

        values = []
        for number, row in enumerate(rows[1:], start=2):
            if not row or all(not cell.strip() for cell in row):
                continue
            if len(row) != 3:
                raise ParameterError(f"{path}, line {number}: {len(row)} fields where 3 are expected")
            try:
                band, vctrl, frequency = (float(cell) for cell in row)
            except ValueError as error:
                raise ParameterError(f"{path}, line {number}: {error}") from error
            if not all(math.isfinite(value) for value in (band, vctrl, frequency)):
                raise ParameterError(f"{path}, line {number}: a value is not finite")
            values.append((band, vctrl, frequency))
        if not values:
            raise ParameterError(f"{path}: no rows")

        band, vctrl, frequency = np.array(values).T
        try:
            return cls(band, vctrl, frequency)
        except ParameterError as error:
            raise ParameterError(f"{path}: {error}") from error

    def _check(self, band):
        if band not in self._levels:
            raise ParameterError(f"tuning table: no band {band}")

    def levels(self, band):
        self._check(band)
        return self._levels[band]

    def frequency(self, band, vctrl):
        self._check(band)
        return np.interp(vctrl, self._levels[band], self._frequencies[band])

    def gain(self, band, vctrl):
        """Slope of the interpolated curve, the mean of both segments at an inner level and zero beyond the ends."""
        self._check(band)
        levels = self._levels[band]
        slopes = np.diff(self._frequencies[band]) / np.diff(levels)
        vctrl = np.asarray(vctrl, dtype=float)
        below = np.clip(np.searchsorted(levels, vctrl, side="left") - 1, -1, slopes.size)
        above = np.clip(np.searchsorted(levels, vctrl, side="right") - 1, -1, slopes.size)
        padded = np.concatenate((slopes[:1], slopes, slopes[-1:]))
        result = (padded[below + 1] + padded[above + 1]) / 2
        result = np.where((vctrl < levels[0]) | (vctrl > levels[-1]), 0.0, result)
        return float(result) if result.ndim == 0 else result

    def to_csv(self, path):
        with open(path, "w", newline="") as file:
            writer = csv.writer(file)
            writer.writerow(COLUMNS)
            for band in self.bands:
                for level, frequency in zip(self._levels[band], self._frequencies[band]):
                    writer.writerow([band, f"{level:g}", f"{frequency:.6e}"])
