# ==========================================================================
# tables.py  bilinear tables on uniform gate and pin grids
# ==========================================================================

from dataclasses import dataclass

import numpy as np

from .errors import AldricError

EDGE_SLACK = 1e-9        # in grid steps, for values that sit on an end point


class TableError(AldricError):
    pass


@dataclass
class Grid2D:
    """Values on a uniform grid of gate voltage (rows) by pin voltage (columns).

    A lookup outside the grid is refused, unless the table holds its edge
    values there (clamp), which the capacitance tables do because a fast input
    into a light load throws the pin further past the rail than their bias grid.
    """
    g0: float
    dg: float
    v0: float
    dv: float
    values: np.ndarray
    name: str = "table"
    clamp: bool = False

    @classmethod
    def from_model(cls, stored: dict, key: str, name: str, clamp: bool = False) -> "Grid2D":
        values = stored[key]
        if not isinstance(values, np.ndarray):
            values = stored[key] = np.asarray(values, dtype=float)
        if values.ndim != 2 or min(values.shape) < 2:
            raise TableError(f"{name} is not a table of at least 2 by 2 values")
        return cls(stored["g0"], stored["dg"], stored["v0"], stored["dv"], values, name, clamp)

    @property
    def g_max(self) -> float:
        return self.g0 + self.dg * (self.values.shape[0] - 1)

    @property
    def v_max(self) -> float:
        return self.v0 + self.dv * (self.values.shape[1] - 1)

    def _position(self, x, start, step, count, what, low, high):
        position = (np.asarray(x, dtype=float) - start) / step
        if self.clamp:
            return np.clip(np.nan_to_num(position, nan=-1.0), 0.0, count - 1)
        outside = ~((position >= -EDGE_SLACK) & (position <= count - 1 + EDGE_SLACK))
        if np.any(outside):
            bad = float(np.asarray(x, dtype=float).flat[int(np.argmax(outside))])
            raise TableError(f"{what} {bad:.4f} V is outside the {self.name} "
                             f"({low:g} V to {high:g} V)")
        return np.clip(position, 0.0, count - 1)

    def lookup(self, g, v):
        """Value and its slopes in g and in v, by bilinear interpolation."""
        rows, columns = self.values.shape
        pg = self._position(g, self.g0, self.dg, rows, "gate voltage", self.g0, self.g_max)
        pv = self._position(v, self.v0, self.dv, columns, "pin voltage", self.v0, self.v_max)
        i = np.minimum(pg.astype(int), rows - 2)
        j = np.minimum(pv.astype(int), columns - 2)
        fg, fv = pg - i, pv - j
        v00, v10 = self.values[i, j], self.values[i + 1, j]
        v01, v11 = self.values[i, j + 1], self.values[i + 1, j + 1]
        value = (1 - fg) * (1 - fv) * v00 + fg * (1 - fv) * v10 + (1 - fg) * fv * v01 \
            + fg * fv * v11
        slope_g = ((1 - fv) * (v10 - v00) + fv * (v11 - v01)) / self.dg
        slope_v = ((1 - fg) * (v01 - v00) + fg * (v11 - v10)) / self.dv
        return value, slope_g, slope_v
