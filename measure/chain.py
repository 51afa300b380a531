"""chain: VCO frequency over divider output frequency."""
import os

from waveform import about, divider_frequency, main, read_wrdata, settled_oscillation

DIVIDER_CYCLES = 10


def measure(folder):
    name = "chain.txt"
    with about(name):
        t, columns = read_wrdata(os.path.join(folder, name), ["vtank", "vdiv"])
        tank = settled_oscillation(t, columns["vtank"])

        f_div = divider_frequency(t, columns["vdiv"], DIVIDER_CYCLES)
    return [("f_vco_ghz", tank.frequency / 1e9), ("f_div_ghz", f_div / 1e9),
            ("div_ratio", tank.frequency / f_div), ("amp_vpk", tank.amplitude)]


if __name__ == "__main__":
    main(measure)
