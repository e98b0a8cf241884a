import sys
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def template(name):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(name)


def emit(tool, out, make, errors=(OSError, ValueError, KeyError)):
    """Write what make() returns to out; a refused input prints one line and gives exit code 1."""
    try:
        text = make()
    except errors as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0
