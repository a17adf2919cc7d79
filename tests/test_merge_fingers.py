"""Finger merge of extracted netlists"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

SPLIT = """* three fingers, one turned round, and a dummy
.subckt pair d g s b
X0 d g s b sg13_hv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X1 s g d b sg13_hv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=4u pre_layout=0
X2 d g s b sg13_hv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X3 b b b b sg13_hv_nmos ad=0.17p pd=1.68u as=0 ps=0 w=0.5u l=4u pre_layout=0
C0 d b 1.5f
.ends
"""


def merged_devices(text):
    lines, fingers, devices, dropped = merge_fingers.merge(text.splitlines(keepends=True))
    return lines, fingers, devices, dropped


def parameters(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_fingers_merge_into_one_device():
    lines, fingers, devices, dropped = merged_devices(SPLIT)
    assert (fingers, devices, dropped) == (3, 1, 1)
    device = [line for line in lines if line.startswith("X")]
    assert len(device) == 1
    values = parameters(device[0])
    assert values["ng"] == "3"
    assert float(values["w"]) == pytest.approx(1.5e-6)
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(3 * 95e-15 + 2 * 0.17e-12 + 95e-15)
    assert "C0 d b 1.5f\n" in lines


def test_other_widths_stay_apart():
    text = SPLIT.replace("X2 d g s b sg13_hv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=0.5u",
                        "X2 d g s b sg13_hv_nmos ad=95f pd=0.88u as=0.17p ps=1.68u w=1u")
    _, fingers, devices, _ = merged_devices(text)
    assert (fingers, devices) == (3, 2)


def test_zero_area_is_refused():
    text = SPLIT.replace("X1 s g d b sg13_hv_nmos ad=95f", "X1 s g d b sg13_hv_nmos ad=0")
    with pytest.raises(ValueError):
        merged_devices(text)


def test_unread_value_is_refused():
    text = SPLIT.replace("ad=95f pd=0.88u as=95f", "ad=95q pd=0.88u as=95f")
    with pytest.raises(ValueError):
        merged_devices(text)


def test_merged_device_simulates_as_the_fingers(tmp_path):
    """Drain current and gate charge of the split and the merged pair agree in ngspice."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    assert (models / "cornerMOShv.lib").is_file(), "the kit's MOS models are needed"
    merged = "".join(merged_devices(SPLIT)[0])
    osdi = models.parent / "osdi"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text(f"osdi {osdi}/psp103.osdi\nosdi {osdi}/psp103_nqs.osdi\nset num_threads=1\nset numdgt=10\n")
    results = {}
    for name, netlist in (("split", SPLIT), ("merged", merged)):
        deck = tmp_path / f"{name}.sp"
        deck.write_text(f"""* {name} pair
.lib {models}/cornerMOShv.lib mos_tt
{netlist}
x1 d g 0 0 pair
vd d 0 1.5
vg g 0 ac 1 dc 0.9
.control
op
print -i(vd)
ac lin 1 1e6 1e6
print imag(i(vg))
.endc
.end
""")
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path,
                             timeout=120, env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
        assert run.returncode == 0, run.stdout + run.stderr
        numbers = re.findall(r"=\s*([-+0-9.eE]+)", run.stdout)
        assert len(numbers) >= 2, run.stdout
        results[name] = [float(number) for number in numbers[-2:]]
    for split, merged in zip(results["split"], results["merged"]):
        assert merged == pytest.approx(split, rel=1e-4)
