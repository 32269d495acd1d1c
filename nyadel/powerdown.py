"""DAC edge spread of the power-down bench, over its conversion from READY to EN falling."""
import sys

import numpy as np

from nyadel import wake
from nyadel.waveform import MeasurementError, crossings, report

COLUMNS = ("time", "clk", "en", "ready", "d", "vdd")

# The bench converts for about 40 clocks, which gave 12 to 16 edges of each direction. A run with
# fewer than this in either direction gives no figure, so its row fails as not measured.
MIN_EDGES = 6


def measure(columns):
    time = columns["time"]
    half = np.median(columns["vdd"]) / 2

    ready = crossings(time, columns["ready"], half, rising=True)
    off = crossings(time, columns["en"], half, rising=False)
    if len(ready) != 1 or len(off) != 1 or not ready[0] < off[0]:
        raise MeasurementError(f"READY rises {len(ready)} times and EN falls {len(off)} times, "
                               "not once each in that order")

    falls = crossings(time, columns["clk"], half, rising=False)
    falls = falls[(falls > ready[0]) & (falls < off[0])]
    data_edges = wake.data_edges_between(time, columns["d"], half, ready[0], off[0])

    # A missing figure fails its row, while a failed post would void the deck's own rows too.
    try:
        spread = wake.edge_spread(falls, data_edges, least=MIN_EDGES)
    except MeasurementError as error:
        print(f"powerdown: no dac_edge_spread_ps, because {error}", file=sys.stderr)
        return {}
    return {"dac_edge_spread_ps": spread * 1e12}


def main():
    return report("powerdown", "powerdown.txt", COLUMNS, measure)


if __name__ == "__main__":
    sys.exit(main())
