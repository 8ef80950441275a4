"""Run folders for the report writers' tests, laid out as `signoff sim` leaves them."""
import shutil
from pathlib import Path


def make_run(folder, cases, bench):
    """Lays out the tt_sample_N.log files of the folder cases as spec/BENCH/tt_sample_N/run.log."""
    logs = list(Path(cases).glob("*.log"))
    if not logs:
        raise FileNotFoundError(cases)
    for log in logs:
        run = Path(folder) / "spec" / bench / log.stem
        run.mkdir(parents=True)
        shutil.copy(log, run / "run.log")
