"""Tests of the continuation script: cases, solutions, steps and chains."""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import continuation  # noqa: E402


def test_sweep_gives_one_case_a_value():
    cases = continuation.parse_sweep("fcode=0:3")
    assert cases == [(f"fcode{value}", {"fcode": str(value)}) for value in range(4)]


@pytest.mark.parametrize("text", ["fcode=3:0", "fcode=a:b", "fcode", "=0:3"])
def test_bad_sweep_fails(text):
    with pytest.raises(continuation.ContinuationError):
        continuation.parse_sweep(text)


def test_solution_between_markers_is_kept_apart():
    output = "\n".join(["f0_hz = 2000", f"{continuation.MARK} begin", "vout = 0.41", "xdut.bp = 0.6",
                        f"{continuation.MARK} end", "q = 1"])
    inside, outside = continuation.marked(output)
    assert continuation.voltages_of("\n".join(inside), "here") == {"vout": 0.41, "xdut.bp": 0.6}
    assert outside == ["f0_hz = 2000", "q = 1"]


def test_solution_with_an_error_fails():
    with pytest.raises(continuation.ContinuationError):
        continuation.voltages_of("error: dead operating point\nvout = 0.4", "here")


# Runs with the simulation replaced
# The stand-in for ngspice walks each deck's control block: it echoes, prints the solution
# for "print all", evaluates the alive bounds on its node voltages, and quits where the deck does.

TITLE = "Stand-in bench"
NETLIST = "* netlist of the cells\n.subckt cell a b\nR1 a b 1k\n.ends cell"
LIVE = {"vdd": 1.08, "vcm": 0.54, "vout": 0.35, "xdut.bp": 0.541}
DEAD = {"vdd": 1.08, "vcm": 0.0, "vout": 0.0, "xdut.bp": 0.0}


def write_kit(folder):
    """A MOS corner library of two sections, as the kit writes them."""
    library = folder / "cornerMOSlv.lib"
    library.write_text("\n".join([
        ".LIB mos_tt", ".param sg13g2_lv_nmos_vth_shift = 0", ".include sg13g2_moslv_mod.lib", ".ENDL mos_tt",
        ".LIB mos_ss", ".param sg13g2_lv_nmos_vth_shift = 0.04", ".include sg13g2_moslv_mod.lib", ".ENDL mos_ss",
        ""]))
    return library


def corner_header(folder, process, temperature):
    """A corner's header in signoff's layout."""
    library = write_kit(folder)
    sections = {"tt": ("mos_tt", "res_typ", "cap_typ"), "ss": ("mos_ss", "res_wcs", "cap_wcs")}[process]
    return "\n".join([
        f"* {process} at {temperature} C",
        f".lib {library} {sections[0]}",
        f".lib /kit/cornerRES.lib {sections[1]}",
        f".lib /kit/cornerCAP.lib {sections[2]}",
        ".option seed=1 method=gear gminsteps=0 gmin=1e-14 abstol=1e-14",
        f".temp {temperature}",
        ".param vdd=1.08"]) + "\n"


def typical_at_27(header):
    return continuation.header_at(continuation.typical_of(header), 27)


def write_deck(folder, body=("echo f0_hz = 2000",), name="bench.sp"):
    deck = folder / name
    deck.write_text("\n".join([
        TITLE, ".param fcode=9 qcode=7", "Vdd vdd 0 {vdd}", ".nodeset v(xdut.bp)={vdd/2}",
        ".control", "set num_threads=1", *body, ".endc", ".end", ""]))
    return deck


class Spice:
    """Records each deck and answers as ngspice would, from the solution that solution() gives."""

    def __init__(self, solution=lambda name: LIVE, converges=lambda name: True):
        self.solution = solution
        self.converges = converges
        self.decks = []

    def names(self):
        return [name for name, _ in self.decks]

    def text(self, name):
        return dict(self.decks)[name]

    def __call__(self, name, text, folder):
        self.decks.append((name, text))
        voltages = self.solution(name)
        control = text.split("\n.control\n", 1)[1].split("\n.endc", 1)[0].splitlines()
        output, values, skipping = [], {}, False
        for line in control:
            word = line.strip()
            if skipping:
                skipping = word != "end"
            elif word == "op" or word.startswith("ac "):
                if not self.converges(name):
                    raise continuation.ContinuationError(f"{name} deck failed with exit 1:\nerror: no convergence")
            elif word.startswith("let continuation_"):
                variable, expression = word[4:].split(" = ", 1)
                values[variable] = evaluate(expression, voltages)
            elif word.startswith("if continuation_"):
                words = word.split()
                value = values[words[1]]
                skipping = not (value < float(words[3]) or value > float(words[7]))
            elif word.startswith("if "):
                skipping = True
            elif word.startswith("echo "):
                output.append(word[5:].strip('"'))
            elif word == "quit 1":
                raise continuation.ContinuationError(f"{name} deck failed with exit 1:\n" + "\n".join(output[-3:]))
            elif word == "print all":
                output += [f"{node} = {value:.6e}" for node, value in voltages.items()]
        return "\n".join(output) + "\n"


def evaluate(expression, voltages):
    """An alive expression of node voltages, as ngspice's let computes it."""
    text = re.sub(r"v\(([^)]+)\)", lambda match: repr(voltages[match.group(1)]), expression)
    return eval(text, {"__builtins__": {}, "abs": abs})


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A bench folder, the signoff variables of a corner, and ngspice's stand-in."""
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)

    def at(process, temperature, spice=None):
        header = corner_header(tmp_path, process, temperature)
        monkeypatch.setenv("SIGNOFF_HEADER", header)
        spice = spice or Spice()
        monkeypatch.setattr(continuation, "simulate", spice)
        return header, spice

    at.deck = write_deck(tmp_path)
    at.folder = folder
    return at


def test_corner_run_holds_the_corner_header_after_steps_at_27_c(bench, capsys):
    header, spice = bench("ss", 0)
    assert continuation.main([str(bench.deck)]) == 0
    assert spice.names() == ["typical", "half", "warm", "corner"]
    corner = spice.text("corner")
    assert header.strip() in corner and NETLIST in corner
    assert ".temp 27" not in corner and "mos_tt" not in corner and "mos_half" not in corner

    # Earlier steps at 27 C, from typical to the corner's models
    assert typical_at_27(header) in spice.text("typical") and "mos_ss" not in spice.text("typical")
    assert "mos_half" in spice.text("half") and ".temp 27" in spice.text("half")
    assert continuation.header_at(header, 27) in spice.text("warm")
    assert all(NETLIST in text for _, text in spice.decks)
    assert capsys.readouterr().out.splitlines() == ["f0_hz = 2000"]


def test_each_step_starts_from_the_last_solution(bench):
    _, spice = bench("ss", 0, Spice(solution=lambda name: {**LIVE, "vout": {"typical": 0.31, "half": 0.32,
                                                                            "warm": 0.33}.get(name, 0.34)}))
    assert continuation.main([str(bench.deck)]) == 0
    assert ".nodeset v(xdut.bp)={vdd/2}" in spice.text("typical")
    for before, after in [("typical", "half"), ("half", "warm"), ("warm", "corner")]:
        vout = {"typical": 0.31, "half": 0.32, "warm": 0.33}[before]
        assert f".nodeset v(vout)={vout:.9g}" in spice.text(after)
        assert "{vdd/2}" not in spice.text(after)


def test_typical_corner_at_27_c_runs_the_deck_at_once(bench):
    header, spice = bench("tt", 27)
    assert continuation.main([str(bench.deck)]) == 0
    assert spice.names() == ["corner"]
    corner = spice.text("corner")
    assert header.strip() in corner and NETLIST in corner
    assert ".nodeset v(xdut.bp)={vdd/2}" in corner and ".nodeset v(vout)" not in corner


def test_typical_process_when_hot_takes_the_warm_step(bench):
    header, spice = bench("tt", 70)
    assert continuation.main([str(bench.deck)]) == 0
    assert spice.names() == ["warm", "corner"]
    assert typical_at_27(header) in spice.text("warm")
    assert header.strip() in spice.text("corner") and ".temp 70" in spice.text("corner")


@pytest.mark.parametrize("dead_in", ["typical", "half", "warm", "corner"])
def test_dead_solution_fails(bench, capsys, dead_in):
    _, spice = bench("ss", 0, Spice(solution=lambda name: DEAD if name == dead_in else LIVE))
    assert continuation.main([str(bench.deck), "--alive", "v(vcm)-v(vout):0.05:0.4"]) == 1
    captured = capsys.readouterr()
    assert "dead operating point" in captured.err and "f0_hz" not in captured.out
    assert spice.names()[-1] == dead_in
    for _, text in spice.decks:
        assert "let continuation_0 = v(vcm)-v(vout)" in text
        assert "if continuation_0 lt 0.05 or continuation_0 gt 0.4" in text


def test_dead_corner_raises_from_solve(bench):
    header, spice = bench("tt", 27, Spice(solution=lambda name: DEAD))
    title, circuit, control = continuation.split_deck(bench.deck)
    with pytest.raises(continuation.ContinuationError, match="dead operating point"):
        continuation.solve(title, header, NETLIST, circuit, control, bench.folder, None, continuation.CHANNEL_ALIVE)
    assert "if continuation_1 lt 0.0 or continuation_1 gt 0.05" in spice.text("corner")


def test_case_without_its_parameter_fails(bench, capsys):
    _, spice = bench("ss", 0)
    assert continuation.main([str(bench.deck), "--case", "low:fcode=0,gain=3"]) == 1
    assert "no .param line sets gain" in capsys.readouterr().err
    assert spice.decks == []


def test_case_replaces_its_parameter_in_every_deck(bench):
    _, spice = bench("ss", 0)
    assert continuation.main([str(bench.deck), "--case", "low:fcode=0"]) == 0
    assert spice.names() == ["low_typical", "low_half", "low_warm", "low_corner"]
    assert all(".param fcode=0 qcode=7" in text for _, text in spice.decks)
    assert "set case = low" in spice.text("low_corner")


CHAIN = ["--chain", "--case", "a:qcode=0", "--case", "b:qcode=1"]


@pytest.mark.parametrize("failure", ["no convergence", "dead"])
def test_failed_chain_takes_the_steps(bench, capsys, failure):
    spice = Spice(solution=lambda name: DEAD if failure == "dead" and name == "b_chained" else LIVE,
                  converges=lambda name: failure == "dead" or name != "b_chained")
    header, spice = bench("ss", 0, spice)
    assert continuation.main([str(bench.deck), *CHAIN]) == 0
    assert spice.names() == ["a_typical", "a_half", "a_warm", "a_corner",
                             "b_chained", "b_typical", "b_half", "b_warm", "b_corner"]
    captured = capsys.readouterr()
    assert captured.out.splitlines() == ["f0_hz = 2000", "f0_hz = 2000"]
    assert "case b did not converge" in captured.err

    # The chained start: the corner from a's solution, with Newton and without the transient
    chained = spice.text("b_chained")
    assert header.strip() in chained and ".param fcode=9 qcode=1" in chained
    assert f".nodeset v(vout)={LIVE['vout']:.9g}" in chained
    assert continuation.CHAIN_OPTIONS in chained
    control = chained.split("\n.control\n", 1)[1].splitlines()
    assert control.index(continuation.CHAIN_SEARCH) < control.index("op")
    newton, _, _, step = continuation.CHAIN_SEARCH.split()[1:5]
    assert newton != "0" and float(step) == 0
    assert all(continuation.CHAIN_SEARCH not in text for name, text in spice.decks if name != "b_chained")


def test_converged_chain_skips_the_steps(bench, capsys):
    header, spice = bench("ss", 0)
    assert continuation.main([str(bench.deck), *CHAIN]) == 0
    assert spice.names() == ["a_typical", "a_half", "a_warm", "a_corner", "b_chained"]
    assert capsys.readouterr().out.splitlines() == ["f0_hz = 2000", "f0_hz = 2000"]


def test_cases_without_chain_each_take_the_steps(bench):
    _, spice = bench("tt", 27)
    assert continuation.main([str(bench.deck), "--case", "a:qcode=0", "--case", "b:qcode=1"]) == 0
    assert spice.names() == ["a_corner", "b_corner"]


AC_BODY = ("save vout", "destroy all", "ac dec 10 100 10k", "echo f0_hz = 2000")


@pytest.mark.parametrize("process, temperature", [("tt", 27), ("ss", 0)])
def test_ac_deck_checks_the_operating_point_of_its_own_ac(bench, capsys, process, temperature):
    _, spice = bench(process, temperature)
    deck = write_deck(bench.deck.parent, AC_BODY, "ac.sp")
    assert continuation.main([str(deck)]) == 0
    assert capsys.readouterr().out.splitlines() == ["f0_hz = 2000"]
    control = spice.text("corner").split("\n.control\n", 1)[1].splitlines()
    assert "op" not in control and "save vout" not in control
    assert control.count("ac dec 10 100 10k") == 1
    analysis = control.index("ac dec 10 100 10k")
    assert control.index("set keepopinfo") < analysis < control.index("setplot previous")
    assert control.index("setplot previous") < control.index("let continuation_0 = v(vcm)-v(vout)")
    assert control.index("print all") < control.index("setplot $continuation_plot") < control.index(
        "echo f0_hz = 2000")


def test_ac_deck_with_a_dead_operating_point_fails(bench, capsys):
    _, spice = bench("tt", 27, Spice(solution=lambda name: DEAD))
    deck = write_deck(bench.deck.parent, AC_BODY, "ac.sp")
    assert continuation.main([str(deck)]) == 1
    assert "dead operating point" in capsys.readouterr().err


def test_deck_whose_first_analysis_is_not_ac_gets_an_op_first(bench):
    _, spice = bench("tt", 27)
    deck = write_deck(bench.deck.parent, ("save vout", "noise v(vout) Vin dec 10 100 20k", "echo vn = 1"),
                      "noise.sp")
    assert continuation.main([str(deck)]) == 0
    control = spice.text("corner").split("\n.control\n", 1)[1].splitlines()
    assert "set keepopinfo" not in control and "save vout" in control
    assert control.index("op") < control.index("let continuation_0 = v(vcm)-v(vout)") < control.index(
        "noise v(vout) Vin dec 10 100 20k")
