"""Site LEF writer."""
from __future__ import annotations

import argparse
import os
import sys

from magtrack.retarget.place_template import TemplateError, check_template
from magtrack.rules import RulesError, load_rules


def _um(value: int) -> str:
    """Microns with no trailing zeros: 460 -> 0.46, 4080 -> 4.08."""
    text = f"{value // 1000}.{value % 1000:03d}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def site_lef_text(tpl, source: str = "rules/sky130.toml") -> str:
    """The site LEF of a template: CLASS CORE, SYMMETRY Y, site width by row height."""
    check_template(tpl)
    lines = [f"# Written by magtrack.views.site_lef from {source} [template.{tpl.name}]; do not edit.",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"SITE {tpl.site}", "  CLASS CORE ;", "  SYMMETRY Y ;",
             f"  SIZE {_um(tpl.site_width)} BY {_um(tpl.height)} ;", f"END {tpl.site}", "",
             "END LIBRARY", ""]
    return "\n".join(lines)


def write_site_lef(tpl, path: str, source: str = "rules/sky130.toml") -> None:
    text = site_lef_text(tpl, source)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".part"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


# python3 -m magtrack.views.site_lef 12t --out lef/mt12t_site.lef
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("template", help="template name in the rule file (12t, dense)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--rules", default=None, help="rule file (default rules/sky130.toml)")
    args = parser.parse_args(argv)
    try:
        tpl = load_rules(args.rules).template(args.template)
        write_site_lef(tpl, args.out, args.rules or "rules/sky130.toml")
    except (RulesError, TemplateError) as exc:
        print(f"site_lef: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: site {tpl.site} {_um(tpl.site_width)} x {_um(tpl.height)} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
