import os
import re
import shutil
import subprocess

import pytest

from spicetiles.sizing import opamp
from spicetiles.tech import spice as kit


@pytest.fixture(scope="module")
def sizing():
    return opamp.size_opamp()


def instances(name, device, drain, gate, source, body):
    """One kit instance per finger, as the schematic will write it."""
    model = {"n": "sky130_fd_pr__nfet_g5v0d10v5", "p": "sky130_fd_pr__pfet_g5v0d10v5"}[device.flavour]
    return [f"x{name}_{k} {drain} {gate} {source} {body} {model} W={device.finger_w:g} L={device.l:g} nf=1"
            for k in range(device.fingers)]


def simulate(folder, corner, lines, names):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    found = kit.read_corners()[corner]
    deck = ["check", *kit.model_lines(found), f".temp {found.temp}", *lines,
            ".control", "op", "print " + " ".join(names), ".endc", ".end"]
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    (folder / "check.sp").write_text("\n".join(deck) + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    printed = dict(re.findall(r"(?m)^(\S+) = (\S+)$", done.stdout))
    assert done.returncode == 0 and all(name in printed for name in names), done.stdout[-2000:] + done.stderr[-2000:]
    return {name: float(printed[name]) for name in names}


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
    found = simulate(tmp_path, corner, lines, ["i(vsensen)", "i(vsensep)", "v(out)", "v(gp)", "v(gn)"])

    predicted = bias.currents["MON"]
    assert found["i(vsensen)"] == pytest.approx(predicted, rel=0.1), found
    assert found["i(vsensep)"] == pytest.approx(predicted, rel=0.1), found


# Each output device with its gate at the drive limit and the end-code load as an ideal current.
def test_end_codes_against_simulation(sizing, tmp_path):
    gate_n, gate_p = opamp.drive_limits(sizing, "ss_hot")
    vdd = opamp.corner_vdd("ss_hot")
    budget = opamp.END_CODES["6-bit"]
    lines = [f"vdd vdd 0 {vdd}", f"vgn gn 0 {gate_n}", f"vgp gp 0 {gate_p}",
             f"isink vdd low {budget['sink']}", f"isource high 0 {budget['source']}"]
    lines += instances("mon", sizing["MON"], "low", "gn", "0", "0")
    lines += instances("mop", sizing["MOP"], "high", "gp", "vdd", "vdd")
    found = simulate(tmp_path, "ss_hot", lines, ["v(low)", "v(high)"])

    predicted = opamp.end_codes(sizing)["6-bit"]
    assert found["v(low)"] == pytest.approx(predicted["vol"], rel=0.15), found
    assert vdd - found["v(high)"] == pytest.approx(vdd - predicted["voh"], rel=0.15), found
