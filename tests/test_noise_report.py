import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import noise_report  # noqa: E402
from flashstart import noise  # noqa: E402

SCHEMATIC = """
.subckt ldo_ea a b
XM11 a b b b sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=10 mult=1 m=1
XM12 a b b b sky130_fd_pr__nfet_g5v0d10v5 L=4 W=20 nf=10 mult=1 m=1
XM9 a b b b sky130_fd_pr__pfet_g5v0d10v5 L=1 W=90 nf=8 mult=1 m=1
XM23 a b b b sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 mult=1 m=1
.ends
.subckt ldo_pass a b
XR1 a b b sky130_fd_pr__res_high_po_1p41 L=4.221 mult=1 m=1
.ends
"""


def test_extracted_device_finds_its_schematic_instances():
    cells = noise.subckt_instances(SCHEMATIC)
    assert noise_report.schematic_names("sky130_fd_pr__nfet_g5v0d10v5", "w=20 l=4 nf=10", cells) == [
        "xea.xm11",
        "xea.xm12",
    ]
    assert noise_report.schematic_names("sky130_fd_pr__nfet_g5v0d10v5", "w=1 l=0.5", cells) == ["xea.xm23"]
    assert noise_report.schematic_names("sky130_fd_pr__res_high_po_1p41", "l=4.22", cells) == ["xpass.xr1"]


def test_other_size_or_model_finds_none():
    cells = noise.subckt_instances(SCHEMATIC)
    assert noise_report.schematic_names("sky130_fd_pr__nfet_g5v0d10v5", "w=20 l=4 nf=5", cells) == []
    assert noise_report.schematic_names("sky130_fd_pr__pfet_g5v0d10v5", "w=20 l=4 nf=10", cells) == []
    assert noise_report.schematic_names("sky130_fd_pr__nfet_g5v0d10v5", "w=10 l=4 nf=10", cells) == []


def test_unread_figures_are_reported(tmp_path):
    problems = []
    (tmp_path / "run.log").write_text("vout_noise = 1.2\nnoise_rms_uv = garbled\n")
    assert noise_report.figures(tmp_path / "run.log", ["vout_noise", "noise_rms_uv"], problems) == {}
    assert noise_report.cell({}, "noise_rms_uv") == "missing"
    assert len(problems) == 1
