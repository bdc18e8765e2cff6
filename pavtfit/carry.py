import numpy as np
from scipy.interpolate import CubicSpline

from .fit import T_REF, T_SPAN, voltage_variable


class CarryError(Exception):
    pass


def line_weights(knots, at):
    """Weights of a natural cubic spline through values at the knots, evaluated at one place.

    The spline is linear in the values, so the spline of the identity gives the weights. Past
    the ends, the end pieces extrapolate.
    """
    knots = np.asarray(knots, dtype=float)
    if knots.ndim != 1 or len(knots) < 3 or not (np.diff(knots) > 0).all():
        raise CarryError(f"a spline needs three or more increasing knots, not {knots.tolist()}")
    spline = CubicSpline(knots, np.eye(len(knots)), bc_type="natural", axis=0, extrapolate=True)
    return spline(float(at))


class SplineGrid:
    """A tensor natural cubic spline in scaled 1/V and in T over a grid of voltage and temperature lines."""

    def __init__(self, vdds, temps):
        vdds, temps = [float(v) for v in vdds], [float(t) for t in temps]
        if len(set(vdds)) != len(vdds) or len(set(temps)) != len(temps):
            raise CarryError("a voltage or temperature line is given twice")
        self.vdds, self.temps = sorted(vdds), sorted(temps)
        # 1/V falls as V rises, so the voltage knots run from the highest voltage
        self.x = voltage_variable(self.vdds[::-1])
        self.t = (np.asarray(self.temps) - T_REF) / T_SPAN
        line_weights(self.x, self.x[0])
        line_weights(self.t, self.t[0])

    @property
    def shape(self):
        return len(self.vdds), len(self.temps)

    def place(self, points):
        """(voltage, temperature) line indices of each point, which must fill the grid exactly once."""
        places = []
        for vdd, temp in points:
            if vdd not in self.vdds or temp not in self.temps:
                raise CarryError(f"({vdd} V, {temp} C) lies off the lines of the sigma grid")
            places.append((self.vdds.index(vdd), self.temps.index(temp)))
        if len(set(places)) != len(places):
            raise CarryError("a point of the sigma grid is given twice")
        if len(places) != self.shape[0] * self.shape[1]:
            raise CarryError(f"{len(places)} points where the sigma grid has "
                             f"{self.shape[0]} by {self.shape[1]}")
        return places

    def weights(self, vdd, temp):
        """Weights of every grid value (voltage lines by temperature lines) at one point."""
        along_v = line_weights(self.x, voltage_variable(vdd))[::-1]
        along_t = line_weights(self.t, (float(temp) - T_REF) / T_SPAN)
        return np.outer(along_v, along_t)

    def carry(self, values, vdd, temp):
        """values has the grid's shape on its first two axes; the rest is carried as it is."""
        values = np.asarray(values, dtype=float)
        if values.shape[:2] != self.shape:
            raise CarryError(f"values of shape {values.shape[:2]} on a sigma grid of {self.shape}")
        return np.tensordot(self.weights(vdd, temp), values, axes=([0, 1], [0, 1]))
