"""ngspice deck templates."""
from __future__ import annotations

from pathlib import Path

import jinja2

from .kits import ROOT

_ENV = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(ROOT / "decks")),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)


def render(template: str, **values) -> str:
    """Render decks/<template>; a value the template names but is not given is an error."""
    return _ENV.get_template(template).render(**values)


def write(path: Path, template: str, **values) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(render(template, **values))
    return path
