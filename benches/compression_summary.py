import sys

from karif.compression import CHANNELS, compression_point, gain_table, read_runs
from karif.errors import MeasurementError
from karif.report import emit

try:
    corners = read_runs(sys.argv[1:])
    for corner, runs in corners.items():
        table = gain_table(runs)
        print(f"{corner}: available dBm, pin dBm, gain I dB, gain Q dB, compression I dB, compression Q dB, run")
        for run in table:
            compression = [table[0][f"gain_{channel}_db"] - run[f"gain_{channel}_db"] for channel in CHANNELS]
            print(f"  {run['available_dbm']:7.2f} {run['input_dbm']:7.2f} {run['gain_i_db']:7.3f} {run['gain_q_db']:7.3f}"
                  f" {compression[0]:6.3f} {compression[1]:6.3f}  {run['run']}")
        for name, value in compression_point(runs).items():
            emit(f"{corner}_{name}", value)
except MeasurementError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
