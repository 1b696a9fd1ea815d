from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent / "templates"


def number(value):
    return f"{value:.6g}"


def environment(**options):
    templates = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        **options,
    )
    templates.filters["number"] = number
    return templates
