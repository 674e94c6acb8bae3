# KLayout LVS with the kit's deck

"""Compare a layout with its schematic by the kit's own KLayout LVS deck.

Usage: klayout_lvs.py GDS CELL SCHEMATIC [FOLDER]

The run goes into FOLDER, else $SIGNOFF_DIR, else build/klayout_lvs/CELL. The schematic is
written there again in the form that the kit's netlist reader takes: kit devices called as
subcircuits become C and M elements. Prints lvs_match = 1 on a match, lvs_match = 0 on a
mismatch, and exits non-zero when the comparison could not run.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Kit devices and the element letter that the kit's reader expects
KIT_DEVICES = {
    "cap_cmim": "C",
    "sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
}
MATCH = "Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"


def fail(message):
    print(f"klayout_lvs: error: {message}", file=sys.stderr)
    sys.exit(2)


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                fail("a continuation line opens the schematic")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def convert(schematic, cell):
    """The schematic in the kit reader's form, kit subcircuit calls turned into devices."""
    lines = logical_lines(schematic.read_text())
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt")}
    if cell.lower() not in defined:
        fail(f"{schematic} defines no subcircuit {cell}")
    output = [f"* {cell} for the kit's KLayout LVS, from {schematic.name}"]
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first.startswith("."):
            if first in (".subckt", ".ends", ".end", ".global", ".param"):
                output.append(line)
                continue
            fail(f"the schematic line '{line}' cannot be read by this script")
        if first[0] != "x":
            output.append(line)
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1].lower()
        if model in KIT_DEVICES:
            output.append(KIT_DEVICES[model] + words[0][1:] + " " + " ".join(words[1:]))
        elif model in defined:
            output.append(line)
        else:
            fail(f"the subcircuit {positional[-1]} is neither a kit device known here nor defined in {schematic}")
    return "\n".join(output) + "\n"


def main(arguments):
    if len(arguments) not in (3, 4):
        fail("usage: klayout_lvs.py GDS CELL SCHEMATIC [FOLDER]")
    gds, cell, schematic = Path(arguments[0]).resolve(), arguments[1], Path(arguments[2]).resolve()
    for path in (gds, schematic):
        if not path.is_file():
            fail(f"{path} does not exist")
    if len(arguments) == 4:
        folder = Path(arguments[3])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "klayout_lvs" / cell
    folder = folder.resolve()
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        fail("PDK_ROOT is not set")
    runner = Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    if not runner.is_file():
        fail(f"the kit's LVS runner {runner} does not exist")

    # Write the schematic netlist
    run = folder / "klayout_lvs"
    run.mkdir(parents=True, exist_ok=True)
    netlist = run / f"{cell}.cdl"
    netlist.write_text(convert(schematic, cell))

    # Run the kit's deck
    # Flat and untiled, the deck runs on one thread.
    command = [sys.executable, str(runner), f"--layout={gds}", f"--netlist={netlist}",
               f"--topcell={cell}", f"--run_dir={run}", "--run_mode=flat"]
    with open(run / "run_lvs.out", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    report = run / f"{gds.stem}.log"
    if not report.is_file():
        fail(f"the kit's deck wrote no log (exit {result.returncode}); see {run / 'run_lvs.out'}")
    text = report.read_text(errors="replace")

    # Read the verdict
    matched, mismatched = MATCH in text, MISMATCH in text
    if matched == mismatched:
        fail(f"the deck's log {report} gives no single verdict (exit {result.returncode})")
    if result.returncode != 0:
        fail(f"the kit's runner exited with {result.returncode}; see {run / 'run_lvs.out'}")
    print(f"klayout_lvs: {cell}: {'match' if matched else 'mismatch'}, log in {report}")
    print(f"lvs_match = {1 if matched else 0}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
