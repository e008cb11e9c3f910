"""Figures of an sp bench: mixed-mode gain, input match, band edges and stability."""

import sys

from . import post, sparams
from .wrdata import TableError, read_table

BAND = (6e9, 12e9)
EDGE_SEARCH = (2e9, 20e9)


def report(folder):
    network = sparams.three_port([read_table(folder / name) for name in ("sp_low.txt", "sp_high.txt")])
    differential, common = sparams.mixed_mode(network)
    mu_dd, mu_dd_at = sparams.mu_min(differential)
    mu_cm, mu_cm_at = sparams.mu_min(common)
    low, high = sparams.edges_3db(differential, *EDGE_SEARCH)

    print(f"gain_min_db = {sparams.gain_min_db(differential, *BAND):.3f}")
    print(f"gain_9g_db = {sparams.gain_at_db(differential, 9e9):.3f}")
    print(f"sdd11_max_db = {sparams.reflection_max_db(differential, *BAND):.3f}")
    print(f"mu_dd_min = {mu_dd:.4f}")
    print(f"mu_dd_at_ghz = {mu_dd_at / 1e9:.3f}")
    print(f"mu_cm_min = {mu_cm:.4f}")
    print(f"mu_cm_at_ghz = {mu_cm_at / 1e9:.3f}")
    # an edge that the sweep never reaches is left unprinted, so that its row fails rather than passes
    for name, edge in (("f3db_low_ghz", low), ("f3db_high_ghz", high)):
        if edge is None:
            print(f"{name} not found inside the sweep")
        else:
            print(f"{name} = {edge / 1e9:.3f}")


def main():
    return post.run("post_sp", report, (TableError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
