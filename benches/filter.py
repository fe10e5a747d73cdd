import sys

import blocks
import blocks_measure as bm
import measure
from simulate import Corner, ROOT, cpu_seconds, run_bench, run_decks

sys.path.insert(0, str(ROOT))
from model import transfer  # noqa: E402
from model.parameters import OSCILLATOR_LOAD_F, nominal  # noqa: E402


def main():
    corner = Corner.from_environment()
    vmid = blocks.references(corner)["v(vmid)"]
    run = run_decks({"filter": blocks.filter_deck(corner, vmid)}, corner.folder, 1, outputs=("filter.raw",))["filter"]
    rows = measure.read_raw(run / "filter.raw")
    r2, c1, c2 = bm.filter_values(rows["frequency"].real, 1 / (rows["yr"].real + 1j * rows["yi"].real))

    # the plan's gain, pump current and oscillator load, so that the filter alone moves the figures
    parameters = nominal(r2_ohm=r2, c1_f=c1, c2_f=c2 + OSCILLATOR_LOAD_F, vmid_v=vmid)
    print(f"r2_kohm = {r2 / 1e3:.4g}")
    print(f"c1_pf = {c1 * 1e12:.4g}")
    print(f"c2_pf = {c2 * 1e12:.4g}")
    print(f"bandwidth_mhz = {transfer.bandwidth_hz(parameters) / 1e6:.4g}")
    print(f"peaking_db = {transfer.peaking_db(parameters):.4g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    run_bench("filter", main)
