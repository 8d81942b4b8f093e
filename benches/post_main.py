"""Gain of the main bench, and the supply and collector currents while it amplifies."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pa.measure import MeasureError, available_power, dbm, load_power, main, mean_over, phasor, read_vectors

FREQUENCY = 5.2e9
WINDOW = (10e-9, 12e-9)
DEVICES = 8
STAGES = ("a", "b")
REPLICA_UNITS = 10
# Each stage copies its replica current 25 times: 80 array units at 0.625 mA against ten replica
# units at 0.2 mA. A printed ratio above 1 is the array running hotter than its replica.
MIRROR_RATIO = 25


def collector(stage, device):
    return f"@q.xdut.xcore.xstage{stage}.xq{device}.qnpn13g2[ic]"


def measure(folder):
    units = [f"r{unit}" for unit in range(1, REPLICA_UNITS + 1)]
    currents = [collector(stage, device) for stage in STAGES for device in [*range(1, DEVICES + 1), *units]]
    data = read_vectors(os.path.join(folder, "main.dat"), ["v(src)", "v(rfout)", "i(vcc)", "i(vdd)", *currents])
    time = data["x"]
    figures = []
    for stage in STAGES:
        array = sum(mean_over(time, data[collector(stage, k)], *WINDOW) for k in range(1, DEVICES + 1))
        replica = sum(mean_over(time, data[collector(stage, unit)], *WINDOW) for unit in units)
        if replica <= 0:
            raise MeasureError(f"replica of stage {stage} carries no current")
        figures += [(f"ic_{stage}_ma", 1e3 * array), (f"replica_{stage}_ua", 1e6 * replica),
                    (f"mirror_ratio_{stage}", array / (MIRROR_RATIO * replica))]
    source = phasor(time, data["v(src)"], FREQUENCY, *WINDOW)
    output = phasor(time, data["v(rfout)"], FREQUENCY, *WINDOW)
    gain = dbm(load_power(output)) - dbm(available_power(source))
    return [
        ("gain_db", gain),
        ("pout_dbm", dbm(load_power(output))),
        ("icc_ma", -1e3 * mean_over(time, data["i(vcc)"], *WINDOW)),
        ("idd_ma", -1e3 * mean_over(time, data["i(vdd)"], *WINDOW)),
        *figures,
    ]


if __name__ == "__main__":
    main(measure)
