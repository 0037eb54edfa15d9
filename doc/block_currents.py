"""Each block's quiescent supply current, from the quiescent bench's saved deck.

Generates the block current table of the README. It copies the deck that `signoff sim ... quiescent` left,
gives every block instance of the channel top its own VDD node behind a 0 V source, reruns the idle
transient, and prints the mean current of each source over the deck's last 10 us.

    python3 doc/block_currents.py build/NAME/spec/quiescent/typical
"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

BLOCKS = {
    "xbias": "bias",
    "xcore": "csa_core",
    "xshaper": "shaper",
    "xpeak": "peak_hold",
    "xdisc": "discriminator",
    "xinject": "level_up (INJECT)",
    "xreset": "level_up (RESET)",
    "xhit": "level_down",
}


def split_supplies(deck):
    """The deck with each block of the orgion subcircuit on its own sensed supply, and the sensed names."""
    lines, sensed, inside = [], [], False
    for line in deck.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "orgion"]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        if inside and words and words[0].lower() in BLOCKS and words[1] == "VDD":
            name = words[0].lower()[1:]
            words[1] = f"vdd_{name}"
            lines.append(" ".join(words))
            lines.append(f"vsense_{name} VDD vdd_{name} 0")
            sensed.append(words[0].lower())
            continue
        lines.append(line)
    if not sensed:
        raise SystemExit("no block instance of the orgion subcircuit found in the deck")
    text = "\n".join(lines)
    vectors = " ".join(f"v.xdut.vsense_{name[1:]}#branch" for name in sensed)
    text, saves = re.subn(r"^save ", f"save {vectors} ", text, count=1, flags=re.M)
    measures = "\n".join(f"meas tran {name[1:]} avg v.xdut.vsense_{name[1:]}#branch from=10u to=20u" for name in sensed)
    measures += "\nmeas tran supply avg i(vsupply) from=10u to=20u"
    text, trans = re.subn(r"^(tran [^\n]*)$", lambda match: match.group(1) + "\n" + measures, text, count=1, flags=re.M)
    if saves != 1 or trans != 1:
        raise SystemExit("the deck has no save line or no tran line to extend")
    return text, sensed


def main(argv):
    if len(argv) != 1:
        raise SystemExit(__doc__)
    folder = Path(argv[0]).resolve()
    build = folder.parents[2]
    deck = (folder / "run.sp").read_text()
    text, sensed = split_supplies(deck)
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(folder / "cells.spice", work)
        Path(work, "run.sp").write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(build / "spice"), PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=environment, capture_output=True,
                                text=True, timeout=1800)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    currents = {}
    for name in sensed:
        match = re.search(rf"^{name[1:]}\s+=\s+(\S+)", result.stdout, re.M)
        if not match:
            raise SystemExit(f"no current printed for {name}")
        currents[name] = float(match.group(1))
    match = re.search(r"^supply\s+=\s+(\S+)", result.stdout, re.M)
    if not match:
        raise SystemExit("no supply current printed")
    supply = float(match.group(1))
    header = deck.splitlines()[0].removeprefix("* run at ").strip()
    print(f"| Block | Supply current ({header}) |")
    print("|---|---|")
    for name in sensed:
        print(f"| {BLOCKS[name]} | {currents[name] * 1e6:.2f} uA |")
    print(f"| sum of blocks | {sum(currents.values()) * 1e6:.2f} uA |")
    print(f"| whole analog supply, with the 0.5 uA IBIAS that the fixture draws from VDD | {-supply * 1e6:.2f} uA |")


if __name__ == "__main__":
    main(sys.argv[1:])
