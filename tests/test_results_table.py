import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "slow_cold"

[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 150
unit = "mV"

[[spec]]
name = "psrr_100k"
figure = "psrr.psrr_100k_db"
min = 26
unit = "dB"

[[spec]]
name = "vout"
figure = "dc.vout"
min = 1.176
max = 1.224
unit = "V"
"""

REPORT = {
    "verdict": "OPEN",
    "checks": {"spec": {
        "items": [
            {"name": "undershoot", "status": "fail", "pending": "a reason"},
            {"name": "psrr_100k", "status": "pass"},
            {"name": "vout", "status": "pass"},
        ],
        "notes": ["bench dc: a note"],
    }},
}


def project(tmp_path, values):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "report.json").write_text(json.dumps(REPORT))
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    (tmp_path / "README.md").write_text("# x\n\nRESULTS_TABLE\n\nend\n")
    return run


def render(tmp_path, run, text="a test run"):
    results_table.main(["--report", str(run), "--config", str(tmp_path / "config.toml"),
                        "--readme", str(tmp_path / "README.md"), "--run", text])
    return (tmp_path / "README.md").read_text()


def make(tmp_path, values):
    return render(tmp_path, project(tmp_path, values))


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


@pytest.mark.parametrize("order", [(120.0, 152.2), (152.2, 120.0)])
def test_worst_of_an_upper_limit_is_the_greatest(tmp_path, order):
    values = "".join(f'undershoot,"tt iload=0.01",{v},mV,schematic\n' for v in order)
    values += 'psrr_100k,"tt iload=0.01",30,dB,schematic\nvout,"tt",1.2,V,schematic\n'
    line = row(make(tmp_path, values), "undershoot")
    assert "| 152.2 | not run |" in line
    assert "missed, on signoff/pending: a reason" in line


@pytest.mark.parametrize("order", [(24.9, 31.0), (31.0, 24.9)])
def test_worst_of_a_lower_limit_is_the_least(tmp_path, order):
    values = "".join(f'psrr_100k,"slow_cold iload=0.01",{v},dB,schematic\n' for v in order)
    values += 'undershoot,"tt",1,mV,schematic\nvout,"tt",1.2,V,schematic\n'
    line = row(make(tmp_path, values), "psrr_100k")
    assert "| not run | 24.9 | schematic | met |" in line


def test_two_sided_row_gives_both_ends_and_the_limit(tmp_path):
    values = ('vout,"tt, 3sigma",1.214,V,schematic\nvout,"tt, 3sigma",1.182,V,schematic\n'
              'undershoot,"tt",1,mV,schematic\npsrr_100k,"tt",30,dB,schematic\n')
    text = make(tmp_path, values)
    assert "| vout | ≥ 1.176 and ≤ 1.224 V | 1.182 to 1.214 |" in row(text, "vout")
    assert "Figures of a test run; last line `SIGNOFF OPEN`." in text
    assert "- bench dc: a note" in text
    assert text.count(results_table.BEGIN) == 1


def test_second_run_replaces_the_block(tmp_path):
    values = 'vout,"tt",1.2,V,schematic\nundershoot,"tt",1,mV,schematic\npsrr_100k,"tt",30,dB,schematic\n'
    run = project(tmp_path, values)
    render(tmp_path, run, "the first run")
    text = render(tmp_path, run, "the second run")
    assert text.count(results_table.BEGIN) == 1 and text.count(results_table.END) == 1
    assert "the second run" in text and "the first run" not in text
    assert text.startswith("# x\n") and text.rstrip().endswith("end")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        make(tmp_path, 'undershoot,"tt",1S2.2,mV,schematic\n')


def test_missing_column_fails(tmp_path):
    run = project(tmp_path, "")
    (run / "spec" / "values.csv").write_text("row,value\nundershoot,1\n")
    with pytest.raises(ValueError):
        render(tmp_path, run)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        results_table.main(["--report", str(tmp_path / "none"), "--config", "x.toml",
                            "--readme", str(tmp_path / "README.md"), "--run", "x"])


# rows of benches that hold a drawn cell name it as extracted
def test_bench_with_a_drawn_cell_is_marked_extracted(tmp_path):
    run = project(tmp_path, 'undershoot,"tt",140,mV,schematic\npsrr_100k,"tt",30,dB,schematic\n'
                            'vout,"tt",1.2,V,schematic\n')
    (tmp_path / "step.sp").write_text("step\nxdut a b ldo_core\n.end\n")
    (tmp_path / "psrr.sp").write_text("psrr\nxdut a b ldo_bias\n.end\n")
    (tmp_path / "config.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n'
        '[[cell]]\nname = "ldo_core"\nlayout = "core.gds"\n'
        f'[[bench]]\nname = "load_step"\ndeck = "{tmp_path / "step.sp"}"\n'
        f'[[bench]]\nname = "psrr"\ndeck = "{tmp_path / "psrr.sp"}"\n')
    text = render(tmp_path, run)
    assert row(text, "undershoot").endswith("| extracted ldo_core, other blocks schematic | missed, on signoff/pending: a reason |")
    assert "| schematic | met |" in row(text, "psrr_100k")
