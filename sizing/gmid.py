# ----------------------------------------------------------------------
# gmid.py  gm/ID table look-up for sizing scripts
# ----------------------------------------------------------------------
import csv
import math
import pathlib

TABLES = pathlib.Path(__file__).resolve().parent / "tables"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


class Table:
    """One device at one corner: rows of (l_um, vds, vgs, id, gm, gds, cgg) for W = 1 um."""

    def __init__(self, device, corner):
        path = TABLES / f"{device}_{corner}.csv"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run 'make tables'")
        with path.open() as handle:
            lines = [line for line in handle if not line.startswith("#")]
        self.rows = [{k: float(v) for k, v in row.items()} for row in csv.DictReader(lines)]
        if not self.rows:
            raise ValueError(f"{path} holds no rows")
        self.device = device
        self.corner = corner

    def curve(self, l_um, vds):
        rows = [r for r in self.rows if math.isclose(r["l_um"], l_um) and math.isclose(r["vds"], vds)]
        if not rows:
            raise KeyError(f"{self.device} {self.corner}: no curve at L = {l_um} um, VDS = {vds} V")
        return sorted(rows, key=lambda r: r["vgs"])

    def at_gm_id(self, l_um, vds, gm_id):
        """Interpolate the operating point where gm/ID equals gm_id (strong-inversion side)."""
        rows = [r for r in self.curve(l_um, vds) if r["id_a"] > 1e-9]
        points = [(r["gm_s"] / r["id_a"], r) for r in rows]
        for (g1, r1), (g2, r2) in zip(points, points[1:]):
            if (g1 - gm_id) * (g2 - gm_id) <= 0 and g1 != g2:
                t = (gm_id - g1) / (g2 - g1)
                return {k: r1[k] + t * (r2[k] - r1[k]) for k in r1}
        raise ValueError(f"gm/ID = {gm_id} is outside the table at L = {l_um} um")

    def at_vgs(self, l_um, vds, vgs):
        rows = self.curve(l_um, vds)
        for r1, r2 in zip(rows, rows[1:]):
            if r1["vgs"] <= vgs <= r2["vgs"]:
                t = (vgs - r1["vgs"]) / (r2["vgs"] - r1["vgs"])
                return {k: r1[k] + t * (r2[k] - r1[k]) for k in r1}
        raise ValueError(f"VGS = {vgs} V is outside the table")


def width_um(table, l_um, vds, gm_id, current_a):
    """Width that carries current_a at the given gm/ID, from the 1 um table."""
    point = table.at_gm_id(l_um, vds, gm_id)
    return current_a / point["id_a"]


def ft_ghz(point):
    return point["gm_s"] / (2 * math.pi * point["cgg_f"]) / 1e9


def vgs_at(table, l_um, vds, id_per_um):
    """VGS that carries id_per_um in a 1 um wide device, by bisection."""
    low, high = 0.0, 1.2
    for _ in range(40):
        mid = (low + high) / 2
        if table.at_vgs(l_um, vds, mid)["id_a"] < id_per_um:
            low = mid
        else:
            high = mid
    return (low + high) / 2
