import json
from pathlib import Path


def read_text(path, error):
    """Text of a file, or the caller's error class naming it."""
    try:
        return Path(path).read_text(errors="replace")
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror})") from None


def spec_check(report_path, error):
    """The spec check of a signoff report.json, with its list of items."""
    try:
        report = json.loads(read_text(report_path, error))
    except json.JSONDecodeError as failure:
        raise error(f"{report_path}: not JSON ({failure.msg} at line {failure.lineno})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise error(f"{report_path}: no checks")
    spec = checks.get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise error(f"{report_path}: no spec check with items, so signoff did not judge the specification")
    return spec
