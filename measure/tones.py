"""The benches' tones and drives, and the coherent window every RF figure is read over."""

from .waves import read_wrdata, tones_dbm

WINDOW = 10e-9          # s, coherent for every tone on the 100 MHz grid
F_IF = 300e6
F_RF, F_LO, F_IMAGE = 5.2e9, 4.9e9, 4.6e9
F_LO2, F_LO4 = 9.8e9, 19.6e9
IF_AVAILABLE_DBM = -30.0  # the specification's IF: -30 dBm available
LO_AVAILABLE_DBM = 0.0    # the specification's LO: 0 dBm available


def last_window(path, node, frequencies):
    """dBm of each frequency at node over the run's last WINDOW."""
    data = read_wrdata(path)
    end = data["time"][-1]
    return tones_dbm(path, node, end - WINDOW, WINDOW, frequencies)
