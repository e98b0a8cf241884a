import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

# A signoff run's logs are kept under this name, because *.log is never committed
KEPT_LOG = "run_output.txt"


def signoff_run(source, destination):
    """A copy of a kept signoff run folder or tree, with each log under its name run.log again."""
    destination = Path(destination)
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(source, destination)
    for log in destination.rglob(KEPT_LOG):
        log.rename(log.with_name("run.log"))
    return destination
