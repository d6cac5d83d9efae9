import os
import re
import shutil
import subprocess
from pathlib import Path

from spicetiles import tech, tiles
from test_pair_mismatch import extracted

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "cap_1p.sp"


def hand_pf() -> float:
    model = tech.mim_model()
    cell = tiles.SAMPLES["cap_1p"].cell("cap_1p")
    return sum(model.capacitance(r.width / 1000, r.height / 1000) for r in cell.layer_shapes("capm")) * 1e12


def test_extracted_capacitance_is_within_ten_percent_of_the_hand_value(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    # extract
    netlist = extracted("cap_1p")

    # simulate at tt
    text = BENCH.read_text().replace("$PDK_ROOT", str(tech.kit_root().parent))
    text = re.sub(r"(?m)^(\.lib .*)$", rf"\1\n.include {netlist}", text, count=1)
    (tmp_path / "cap_1p.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "cap_1p.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    found = re.findall(r"(?m)^cap_pf = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout[-2000:] + done.stderr[-2000:]

    measured, expected = float(found[0]), hand_pf()
    assert abs(measured / expected - 1) < 0.10, f"cap_pf = {measured:.4f} pF, hand value {expected:.4f} pF"
