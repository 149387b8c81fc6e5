"""Wiring capacitance of the cells' base and collector nets in the extracted core."""
import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted" / "arl_core.spice"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}
# Extracted flat names: the base net lies between each cell's DC block and
# its eight base resistors.
BASE = {"a": "xcell_a_base", "b": "xcell_b_base"}
COLLECTOR = {"a": "out_a", "b": "out_b"}


class WiringError(Exception):
    pass


def value(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpn]?)f?", text.strip(), re.I)
    if found is None:
        raise WiringError(f"not a capacitance: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def capacitors(text):
    """Total capacitance between every pair of nets, in F, from the wiring capacitors."""
    pairs = defaultdict(float)
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        if words[0][0].lower() == "c" and not words[0].lower().startswith("cap"):
            if len(words) < 4:
                raise WiringError(f"unparsed capacitor: {line}")
            first, second = words[1].lower(), words[2].lower()
            pairs[frozenset((first, second))] += value(words[3])
        nets.update(word.lower() for word in words[1:3])
    return pairs, nets


def total(pairs, net):
    return sum(c for pair, c in pairs.items() if net in pair and len(pair) == 2)


def between(pairs, first, second):
    """Capacitance between two groups of nets."""
    return sum(c for pair, c in pairs.items()
               if len(pair) == 2 and len(pair & first) == 1 and len(pair & second) == 1)


def base_side(cell):
    """The base net with the DC block's input plate and the fingers' nodes past their base resistors."""
    return {f"in_{cell}", BASE[cell], *(f"xcell_{cell}_b{n}" for n in range(1, 9))}


def figures(text):
    pairs, nets = capacitors(text)
    missing = sorted(net for cell in "ab" for net in (*base_side(cell), COLLECTOR[cell]) if net not in nets)
    if missing:
        raise WiringError(f"the extracted core has no net {', '.join(missing)}")
    result = {}
    for cell in "ab":
        other = "b" if cell == "a" else "a"
        result[f"base_wiring_{cell}_ff"] = total(pairs, BASE[cell])
        result[f"collector_wiring_{cell}_ff"] = total(pairs, COLLECTOR[cell])
        result[f"base_collector_{cell}_ff"] = between(pairs, base_side(cell), {COLLECTOR[cell]})
        result[f"collector_{cell}_base_{other}_ff"] = between(pairs, {COLLECTOR[cell]}, base_side(other))
    result["base_wiring_difference_ff"] = abs(result["base_wiring_a_ff"] - result["base_wiring_b_ff"])
    result["base_base_ff"] = between(pairs, base_side("a"), base_side("b"))
    if result["base_wiring_a_ff"] == 0 or result["base_wiring_b_ff"] == 0:
        raise WiringError("a base net carries no wiring capacitance")
    return {name: figure * 1e15 for name, figure in result.items()}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", type=Path)
    args = parser.parse_args(argv)
    path = args.netlist or Path(os.environ.get("SIGNOFF_NETLIST", EXTRACTED))
    try:
        if not path.is_file() or path.stat().st_size == 0:
            raise WiringError(f"missing {path}")
        text = path.read_text()
        if not re.search(r"^\.subckt\s+arl_core\b", text, re.M | re.I):
            raise WiringError(f"{path} holds no arl_core")
        result = figures(text)
    except (WiringError, OSError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for name, figure in result.items():
        print(f"{name} = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
