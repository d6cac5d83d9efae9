import os
import re
import shutil
import subprocess

import pytest

from spicetiles.sizing import ladder, opamp
from spicetiles.tech import spice as kit


@pytest.fixture(scope="module")
def sizing():
    return opamp.size_opamp()


def instances(name, device, drain, gate, source, body):
    """One kit instance per finger, as the schematic will write it."""
    model = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}[device.flavour]
    return [f"x{name}_{k} {drain} {gate} {source} {body} {model} W={device.finger_w:g} L={device.l:g} nf=1"
            for k in range(device.fingers)]


def simulate(folder, corner, lines, control, names):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = kit.read_corners()[corner]
    deck = ["check", *kit.model_lines(found), f".temp {found.temp}", *lines, ".control", *control, ".endc", ".end"]
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    printed = dict(re.findall(r"(?m)^(\S+)\s+=\s+(\S+)", done.stdout))
    assert done.returncode == 0 and all(name in printed for name in names), done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(printed[name]) for name in names}


def operating(folder, corner, lines, names):
    return simulate(folder, corner, lines, ["op", "print " + " ".join(names)], names)


# The stacks, the class-AB pair and the output devices from the sizing, with ideal sources for the branch
# currents. With ideal sources nothing holds the level of GP and GN, so an ideal first stage feeds OUT's
# error back into both gates, as the follower's loop does. It carries no current once OUT settles.
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_output_quiescent_current_against_simulation(sizing, corner, tmp_path):
    bias = opamp.operating_point(sizing, corner, 1.65)
    branch = bias.currents["MABN"] + bias.currents["MABP"]
    vdd = opamp.corner_vdd(corner)
    lines = [f"vdd vdd 0 {vdd}", "vmid mid 0 1.65", "gloopp 0 gp out mid 1m", "gloopn 0 gn out mid 1m",
             f"istackn vdd vabn {opamp.BIAS_BRANCH}", f"istackp vabp 0 {opamp.BIAS_BRANCH}",
             f"ibranchp vdd gp {branch}", f"ibranchn gn 0 {branch}"]
    lines += instances("msn2", sizing["MSN2"], "vabn", "vabn", "sn", "0")
    lines += instances("msn1", sizing["MSN1"], "sn", "sn", "0", "0")
    lines += instances("msp1", sizing["MSP1"], "sp", "sp", "vdd", "vdd")
    lines += instances("msp2", sizing["MSP2"], "vabp", "vabp", "sp", "sp")
    lines += instances("mabn", sizing["MABN"], "gp", "vabn", "gn", "0")
    lines += instances("mabp", sizing["MABP"], "gn", "vabp", "gp", "gp")
    lines += instances("mon", sizing["MON"], "on", "gn", "0", "0")
    lines += instances("mop", sizing["MOP"], "op", "gp", "vdd", "vdd")
    lines += ["vsensen out on 0", "vsensep op out 0"]
    found = operating(tmp_path, corner, lines, ["i(vsensen)", "i(vsensep)"])

    predicted = bias.currents["MON"]
    assert found["i(vsensen)"] == pytest.approx(predicted, rel=0.1), found
    assert found["i(vsensep)"] == pytest.approx(predicted, rel=0.1), found


# Each output device with its gate at the drive limit and the end-code load as an ideal current.
def test_end_codes_against_simulation(sizing, tmp_path):
    gate_n, gate_p = opamp.drive_limits(sizing, "ss_hot")
    vdd = opamp.corner_vdd("ss_hot")
    budget = opamp.END_CODES["4-bit"]
    lines = [f"vdd vdd 0 {vdd}", f"vgn gn 0 {gate_n}", f"vgp gp 0 {gate_p}",
             f"isink vdd low {budget['sink']}", f"isource high 0 {budget['source']}"]
    lines += instances("mon", sizing["MON"], "low", "gn", "0", "0")
    lines += instances("mop", sizing["MOP"], "high", "gp", "vdd", "vdd")
    found = operating(tmp_path, "ss_hot", lines, ["v(low)", "v(high)"])

    predicted = opamp.end_codes(sizing)["4-bit"]
    assert found["v(low)"] == pytest.approx(predicted["vol"], rel=0.15), found
    assert vdd - found["v(high)"] == pytest.approx(vdd - predicted["voh"], rel=0.15), found


def amplifier(sizing, corner, inputs):
    """The whole amplifier from the sizing's instance list, one kit instance per finger, with ideal Miller
    capacitors and an ideal IBIAS. The loop is broken at INN by 1 GH to OUT and 1 F to the AC source."""
    nets = {"VSS": "0"}
    lines = [f"vdd vdd 0 {opamp.corner_vdd(corner)}", f"ibias vdd ibias {opamp.IBIAS}", "lbreak out inn 1g",
             "cbreak inn drive 1", "vdrive drive 0 dc 0 ac 1", f"cload out 0 {opamp.LOAD_C}", *inputs]
    for instance, name, *terminals in opamp.INSTANCES:
        lines += instances(instance.lower(), sizing[name], *(nets.get(net, net.lower()) for net in terminals))
    for k, (a, b) in enumerate(opamp.MILLER, start=1):
        lines.append(f"cm{k} {a.lower()} {b.lower()} {sizing.miller}")
    return lines


def loop_run(sizing, corner, behind, folder):
    """The simulated and the predicted loop at 1.65 V, behind the ladder unit and the INP capacitor or not."""
    resistance = shunt = 0.0
    inputs = ["vinp inp 0 1.65"]
    if behind:
        lad = ladder.size_ladder(sizing)
        resistance, shunt = lad.unit(corner), lad.shunt
        inputs = ["vladder ladder 0 1.65", f"rladder ladder inp {resistance}", f"cinp inp 0 {shunt}"]
    control = ["ac dec 20 1 1g", "let gain = -v(out) / v(inn)", "let magnitude = db(gain)",
               "let phase = 180 / pi * cph(gain)", "meas ac ugf when magnitude = 0",
               "meas ac margin find phase when magnitude = 0", "meas ac gain_db find magnitude at = 1"]
    found = simulate(folder, corner, amplifier(sizing, corner, inputs), control, ["ugf", "margin", "gain_db"])
    return found, opamp.loop(sizing, corner, 1.65, resistance, shunt)


@pytest.mark.parametrize("corner, behind", [("tt", False), ("ss_hot", False), ("tt", True), ("ss_hot", True)])
def test_loop_against_simulation(sizing, corner, behind, tmp_path):
    found, predicted = loop_run(sizing, corner, behind, tmp_path)
    assert found["ugf"] == pytest.approx(predicted.ugf, rel=0.15), found
    assert 180 + found["margin"] == pytest.approx(predicted.phase_margin, abs=5), found


# The plan holds the gain to 3 dB at tt, and ss_hot is held the same.
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_gain_against_simulation(sizing, corner, tmp_path):
    found, predicted = loop_run(sizing, corner, False, tmp_path)
    assert found["gain_db"] == pytest.approx(predicted.gain_db, abs=3), found


# The least headroom of the sizing is M9's at ss_cold and 0.3 V, and the supply current is the figure of
# the quiescent-current row.
@pytest.mark.parametrize("corner, vcm", [("ss_cold", 0.3), ("tt", 1.65)])
def test_operating_point_against_simulation(sizing, corner, vcm, tmp_path):
    saturation = "@m.xm9_0.msky130_fd_pr__nfet_g5v0d10v5[vdsat]"
    names = ["i(vdd)", "v(sbl)", saturation]
    found = operating(tmp_path, corner, amplifier(sizing, corner, [f"vinp inp 0 {vcm}"]), names)

    predicted = opamp.operating_point(sizing, corner, vcm)
    assert -found["i(vdd)"] == pytest.approx(predicted.supply, rel=0.1), found
    assert found["v(sbl)"] - found[saturation] == pytest.approx(predicted.headroom["M9 and M10"], abs=0.05), found
