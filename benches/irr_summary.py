import sys

from karif.errors import MeasurementError
from karif.report import emit, read_figures, run_logs

try:
    logs = run_logs(sys.argv[1:], "spec/rx_tran/*_sample_*/post.log", "rx_tran samples")
    worst = None
    for log in logs:
        figures = read_figures(log)
        if "irr_db" not in figures:
            raise MeasurementError(f"{log}: no irr_db, so the sample failed")
        print(f"{log.parent.name}: irr {figures['irr_db']:.2f} dB, phase error {figures['quadrature_phase_deg']:+.3f} deg, "
              f"gain error {figures['quadrature_gain_db']:+.3f} dB")
        if worst is None or figures["irr_db"] < worst[1]:
            worst = (log.parent.name, figures["irr_db"])
    print(f"worst sample: {worst[0]}")
    emit("worst_irr_db", worst[1])
except MeasurementError as error:
    print(f"error: {error}", file=sys.stderr)
    sys.exit(1)
