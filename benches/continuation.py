#!/usr/bin/env python3
"""Operating point by continuation from 27 C.

usage: continuation.py DECK [--alive EXPRESSION:LOW:HIGH]... [--case LABEL:NAME=VALUE,...]...
                       [--sweep NAME=FIRST:LAST]... [--chain] [POST ...]

Solves DECK's circuit with the typical models at 27 C, then with the MOS models
halfway to the corner's, then with the corner's models at 27 C, each step from
every node voltage of the last as .nodeset lines, and then runs DECK itself at
the corner from the last solution. A step whose header equals the corner's is
left out, so at the typical corner at 27 C DECK runs at once.
Each --case runs the steps again with the deck's .param values replaced, and
sets the control variable "case" to LABEL, for the deck's file names.
Each --sweep adds one case for every whole value of NAME from FIRST to LAST,
labelled NAME and the value. With --chain, each case after the first starts at
the corner from the last case's solution, without the transient start, and
takes the steps only if that fails.
Each --alive bounds an expression of node voltages in every solution, so that
a dead state fails; without one, the channel's VOUT and bp levels are checked.
POST, if given, runs last in the same folder, as a bench's post script.
Every simulation uses $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in
$SIGNOFF_DIR. Figures are printed as "name = number"; any failure exits 1.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

# Live channel: VOUT sits 0.14 to 0.23 V below VCM and bp within millivolts of VCM.
# A transient start that ends in a dead state leaves every node near 0 V.
CHANNEL_ALIVE = [("v(vcm)-v(vout)", 0.05, 0.4), ("abs(v(xdut.bp)-v(vcm))", 0.0, 0.05)]

MARK = "continuation_solution"

# A start from a neighbour's solution takes Newton, then source stepping, and never the
# transient start of [spice] init, which runs 20 ms of the channel and may end dead.
# ngspice gives up on a Newton solve after no fewer than 100 iterations, whatever itl1 and
# itl2 say, so these are the fewest that can be set. In optran, the first field keeps Newton,
# the third source stepping, and the step of 0 drops the transient.
CHAIN_ITERATIONS = 100
CHAIN_OPTIONS = f".options itl1={CHAIN_ITERATIONS} itl2={CHAIN_ITERATIONS}"
CHAIN_SEARCH = "optran 1 0 1 0 1m 0"

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s", re.IGNORECASE)
ANALYSIS = re.compile(r"^\s*(op|ac|dc|tran|noise|pz|disto|sens|tf)\b", re.IGNORECASE)
SAVE = re.compile(r"^\s*save\b", re.IGNORECASE)

# Corner sections of the kit's model libraries and their typical ones
TYPICAL_SECTION = re.compile(r"(?<=\s)(mos|res|cap|hbt|dio)_(?:ss|ff|sf|fs|wcs|bcs)\b", re.IGNORECASE)
TYPICAL = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"}
MOS_CORNER = re.compile(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s+(mos_(?:ss|ff|sf|fs))\s*$", re.IGNORECASE | re.MULTILINE)
LIBRARY_PARAMETER = re.compile(r"^\s*\.param\s+(\S+)\s*=\s*(\S+)", re.IGNORECASE | re.MULTILINE)
LIBRARY_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class ContinuationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ContinuationError(f"{name} is not set; run this through signoff")
    return value


def text_of(value):
    """A signoff variable that names a file, or holds the text itself."""
    path = Path(value)
    if "\n" not in value and path.is_file():
        return path.read_text()
    return value


def flatten(path, seen=()):
    """Lines of a deck with its includes inlined, paths relative to each file."""
    path = path.resolve()
    if path in seen:
        raise ContinuationError(f"{path}: included twice")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += flatten(path.parent / match.group(1).strip("\"'"), seen + (path,))
        else:
            lines.append(line)
    return lines


def split_deck(path):
    """Title, circuit lines and control lines of a deck."""
    lines = flatten(path)
    title, circuit, control = lines[0], [], []
    inside = False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif word == ".end":
            continue
        elif inside:
            control.append(line)
        else:
            circuit.append(line)
    if not control:
        raise ContinuationError(f"{path}: no control block")
    return title, circuit, control


def parse_case(text):
    """LABEL:NAME=VALUE,... as a label and its parameters."""
    label, _, assignments = text.partition(":")
    values = {}
    for assignment in filter(None, assignments.split(",")):
        name, equals, value = assignment.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise ContinuationError(f"case {text!r}: write LABEL:NAME=VALUE,...")
        values[name.strip().lower()] = value.strip()
    if not re.fullmatch(r"[a-z0-9_]+", label) or not values:
        raise ContinuationError(f"case {text!r}: write LABEL:NAME=VALUE,...")
    return label, values


def parse_sweep(text):
    """NAME=FIRST:LAST as one case for each whole value."""
    name, _, span = text.partition("=")
    first, _, last = span.partition(":")
    try:
        first, last = int(first), int(last)
    except ValueError:
        raise ContinuationError(f"sweep {text!r}: write NAME=FIRST:LAST") from None
    if not re.fullmatch(r"[a-z0-9_]+", name) or last < first:
        raise ContinuationError(f"sweep {text!r}: write NAME=FIRST:LAST")
    return [(f"{name}{value}", {name: str(value)}) for value in range(first, last + 1)]


def with_parameters(circuit, values):
    """Circuit lines with the given .param values replaced, each exactly once."""
    replaced = set()
    lines = []
    for line in circuit:
        if PARAMETER.match(line):
            for name, value in values.items():
                pattern = re.compile(rf"(?<![\w.]){name}\s*=\s*[^\s=]+", re.IGNORECASE)
                line, count = pattern.subn(f"{name}={value}", line)
                if count:
                    replaced.add(name)
        lines.append(line)
    missing = set(values) - replaced
    if missing:
        raise ContinuationError(f"no .param line sets {', '.join(sorted(missing))}")
    return lines


def header_at(header, temperature):
    """The corner's header with its temperature replaced."""
    if temperature is None:
        return header
    lines, found = [], False
    for line in header.splitlines():
        if line.strip().lower().startswith(".temp"):
            line, found = f".temp {temperature}", True
        lines.append(line)
    if not found:
        raise ContinuationError("the header has no .temp line")
    return "\n".join(lines)


def simulate(name, text, folder):
    """Run one deck in batch mode and return its output."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise ContinuationError(f"{name} deck failed with exit {result.returncode}:\n{tail}")
    return output


def parse_alive(text):
    """EXPRESSION:LOW:HIGH as a bound on a node voltage expression."""
    expression, _, bounds = text.rpartition(":")
    expression, _, low = expression.rpartition(":")
    try:
        return expression, float(low), float(bounds)
    except ValueError:
        raise ContinuationError(f"alive {text!r}: write EXPRESSION:LOW:HIGH") from None


def alive_lines(checks, stage, keep=False, analysis="op"):
    """Control lines that quit when the operating point lies outside the bounds.

    The analysis runs first and must succeed; without one, the current plot must hold the
    operating point. With keep, the solution is printed between two markers, for the next case.
    """
    lines = [analysis] if analysis else []
    lines += ["if $sim_status ne 0",
             f'  echo "error: no operating point {stage}"',
             "  quit 1",
             "end"]
    for number, (expression, low, high) in enumerate(checks):
        lines += [
            f"let continuation_{number} = {expression}",
            f"if continuation_{number} lt {low} or continuation_{number} gt {high}",
            f'  echo "error: dead operating point {stage}: {expression} outside {low} to {high}"',
            "  quit 1",
            "end",
        ]
    if keep:
        lines += [f"echo {MARK} begin", "print all", f"echo {MARK} end"]
    return lines


def typical_of(header):
    """The header with every model library at its typical section."""
    return TYPICAL_SECTION.sub(lambda match: TYPICAL[match.group(1).lower()], header)


def half_process(header, folder):
    """The header with the MOS corner halfway from typical, or None at the typical process.

    The kit's MOS corners are sets of .param values, so a library section written between
    mos_tt and the corner's section is a process halfway between them.
    """
    match = MOS_CORNER.search(header)
    if not match:
        return None
    path, corner = Path(match.group(1)), match.group(2)
    text = path.read_text()
    sections = {}
    for name in ("mos_tt", corner):
        body = re.search(rf"^\.LIB {name}\n(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            raise ContinuationError(f"{path}: no section {name}")
        sections[name] = body.group(1)
    typical = dict(LIBRARY_PARAMETER.findall(sections["mos_tt"]))
    lines = [".LIB mos_half"]
    for name, value in LIBRARY_PARAMETER.findall(sections[corner]):
        if name not in typical:
            raise ContinuationError(f"{path}: {name} is in {corner} but not in mos_tt")
        lines.append(f"  .param {name} = {(float(typical[name]) + float(value)) / 2:.9g}")
    lines += [f"  .include {path.parent / include}" for include in LIBRARY_INCLUDE.findall(sections[corner])]
    lines.append(".ENDL mos_half")
    half = folder / "process_half.lib"
    half.write_text("\n".join(lines) + "\n")
    return header[:match.start()] + f".lib {half} mos_half" + header[match.end():]


def marked(output):
    """The lines between the solution markers, and the lines outside them."""
    inside, outside, state = [], [], None
    for line in output.splitlines():
        if line.strip() == f"{MARK} begin":
            state = True
        elif line.strip() == f"{MARK} end":
            state = False
        elif state:
            inside.append(line)
        else:
            outside.append(line)
    return inside, outside


def voltages_of(output, stage):
    """Node voltages printed by "print all" after an op."""
    voltages = {}
    for line in output.splitlines():
        if line.lstrip().startswith("error:"):
            raise ContinuationError(line.strip())
        match = VALUE.match(line)
        if match and "#" not in match.group(1):
            name = match.group(1).lower()
            if name.startswith("v(") and name.endswith(")"):
                name = name[2:-1]
            if not name.startswith("continuation"):
                voltages[name] = float(match.group(2))
    if not voltages:
        raise ContinuationError(f"no node voltages {stage}")
    return voltages


def same_header(first, second):
    """Whether two headers hold the same lines."""
    def lines(header):
        return [line.strip() for line in header.splitlines() if line.strip()]
    return lines(first) == lines(second)


def solve(title, header, netlist, circuit, control, folder, case, checks, start=None):
    """One case: solve at 27 C, then run the deck at the corner from that solution.

    With start, the node voltages of a solved neighbour, the case goes straight to the
    corner from them, and takes the steps only if that fails. Returns the corner's solution.
    """
    label = case[0] if case else ""
    if case:
        circuit = with_parameters(circuit, case[1])
    prefix = f"{label}_" if label else ""
    kept = [line for line in circuit if not line.strip().lower().startswith(".nodeset")]

    # Start from a solved neighbour
    if start:
        try:
            return corner_run(title, header, netlist, kept, control, folder, label, checks, start, chained=True)
        except ContinuationError:
            # Keep ngspice's error lines out of the bench's output
            print(f"note: case {label} did not converge from the last case's solution, so it takes the steps;"
                  f" see {prefix}chained.log", file=sys.stderr)

    # Steps towards the corner
    # At ss and 27 C the search fails from 0 V and from the typical solution alike, so the
    # process moves there in two steps, the MOS models halfway first.
    steps = [("warm", "at 27 C", header_at(header, 27))]
    half = half_process(steps[0][2], folder)
    if half:
        steps.insert(0, ("half", "with the MOS models halfway at 27 C", half))
    typical = header_at(typical_of(header), 27)
    if not same_header(typical, steps[-1][2]):
        steps.insert(0, ("typical", "with typical models at 27 C", typical))

    # A step equal to the corner solves nothing that the corner's run does not
    steps = [step for step in steps if not same_header(step[2], header)]

    # Solve each step from the last
    voltages = None
    for name, stage, step_header in steps:
        nodesets = nodeset_lines(voltages)
        deck = "\n".join([
            title, step_header, netlist, "\n".join(kept if nodesets else circuit), "\n".join(nodesets),
            ".control", "set num_threads=1", *alive_lines(checks, stage), "print all", ".endc", ".end", ""])
        voltages = voltages_of(simulate(f"{prefix}{name}", deck, folder), stage)
    return corner_run(title, header, netlist, kept if voltages else circuit, control, folder, label, checks,
                      voltages)


def nodeset_lines(voltages):
    """.nodeset lines of a solution, or none without one."""
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted((voltages or {}).items())]


def checked_body(body, checks):
    """The deck's control lines with the operating point checked and printed for the next case.

    Where the deck's first analysis is an AC analysis, its own operating point is checked, kept
    by keepopinfo, so that the corner's run solves the circuit once; the deck's save lines go,
    because they would keep only their vectors of that operating point. Otherwise an op comes first.
    """
    first = next((index for index, line in enumerate(body) if ANALYSIS.match(line)), None)
    if first is None or ANALYSIS.match(body[first]).group(1).lower() != "ac":
        return [*alive_lines(checks, "at the corner", keep=True), *body]
    kept = [line for line in body if not SAVE.match(line)]
    first = next(index for index, line in enumerate(kept) if ANALYSIS.match(line))
    return ["set keepopinfo", *kept[:first + 1],
            "set continuation_plot = $curplot", "setplot previous",
            *alive_lines(checks, "at the corner", keep=True, analysis=None),
            "setplot $continuation_plot", *kept[first + 1:]]


def corner_run(title, header, netlist, lines, control, folder, label, checks, voltages, chained=False):
    """Run the deck at the corner from the given node voltages; returns the corner's solution.

    Without voltages, the search starts from the circuit lines as given, with their own .nodeset lines.
    Chained, the run takes no transient start, and its deck and log are named "chained".
    """
    prefix = f"{label}_" if label else ""
    body = [line for line in control if line.strip().lower() != "set num_threads=1"]
    preset = [f"set case = {label}"] if label else []
    options, search = ([CHAIN_OPTIONS], [CHAIN_SEARCH]) if chained else ([], [])
    corner = "\n".join([
        title, header_at(header, None), netlist, "\n".join(lines), "\n".join(nodeset_lines(voltages)), *options,
        ".control", "set num_threads=1", *search, *preset, *checked_body(body, checks), ".endc", ".end", ""])
    output = simulate(f"{prefix}{'chained' if chained else 'corner'}", corner, folder)
    solution, rest = marked(output)
    figures = []
    for line in rest:
        if line.lstrip().startswith("error:"):
            raise ContinuationError(line.strip())
        match = FIGURE.match(line)
        if match and not match.group(1).startswith("continuation"):
            figures.append(f"{match.group(1)} = {match.group(2)}")
    solved = voltages_of("\n".join(solution), "at the corner")
    for figure in figures:
        print(figure, flush=True)
    return solved


def main(arguments):
    if not arguments or arguments[0].startswith("-"):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    deck, rest = Path(arguments[0]), arguments[1:]
    try:
        cases, checks, chain = [], [], False
        while rest[:1] in (["--case"], ["--alive"], ["--sweep"], ["--chain"]):
            if rest[0] == "--chain":
                chain, rest = True, rest[1:]
                continue
            if len(rest) < 2:
                raise ContinuationError(f"{rest[0]} needs a value")
            if rest[0] == "--case":
                cases.append(parse_case(rest[1]))
            elif rest[0] == "--sweep":
                cases += parse_sweep(rest[1])
            else:
                checks.append(parse_alive(rest[1]))
            rest = rest[2:]
        post = rest
        folder = Path(environment("SIGNOFF_DIR"))
        header = text_of(environment("SIGNOFF_HEADER"))
        netlist = text_of(environment("SIGNOFF_NETLIST"))
        title, circuit, control = split_deck(deck)
        last = None
        for case in cases or [None]:
            solved = solve(title, header, netlist, circuit, control, folder, case, checks or CHANNEL_ALIVE,
                           last if chain else None)
            last = solved

        # Measure from what the deck wrote
        if post:
            result = subprocess.run(post, env=os.environ, capture_output=True, text=True)
            sys.stdout.write(result.stdout)
            sys.stderr.write(result.stderr)
            if result.returncode != 0:
                raise ContinuationError(f"{' '.join(post)} failed with exit {result.returncode}")
    except (ContinuationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
