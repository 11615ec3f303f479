"""Writes the site LEF (laneslice_site) from the checked template, into build/views/lef for make views to copy."""

import json
import sys
from pathlib import Path


def site(template):
    return "\n".join([
        "# laneslice_site: written by make lef (laneslice.site) from the slice template",
        "VERSION 5.7 ;",
        "SITE laneslice_site",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {template['cell.site_width']:.3f} BY {template['cell.height']:.3f} ;",
        "END laneslice_site",
        "END LIBRARY",
        ""])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m laneslice.site TEMPLATE.json OUT.lef", file=sys.stderr)
        return 2
    try:
        template = json.loads(Path(argv[0]).read_text())
        text = site(template)
    except (OSError, ValueError, KeyError) as error:
        print(f"site: cannot read the template {argv[0]}: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
