import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 40
unit = "us"
about = "Start-up time"

[[spec]]
name = "spread"
figure = "mismatch.vref_cal_mv"
min = -5
max = 5
unit = "mV"
about = "Spread"

[[spec]]
name = "model_match"
figure = "model.err_mv"
max = 1
unit = "mV"
about = "Model against the core"
"""

OWN = """include = ["signoff/limits.toml"]

[[spec]]
name = "bow"
figure = "tempco.bow_mv"
max = 0.4
unit = "mV"
stretch = true
about = "Bow"
"""

VALUES = """row,where,value,unit,netlist
startup,tt ramp_us=10,36.0394,us,schematic
startup,tt ramp_us=100,35.5,us,schematic
startup,ss_cold ramp_us=10,38.25,us,schematic
spread,"tt, 3sigma of 30 samples",4.5,mV,schematic
spread,"tt, 3sigma of 30 samples",-3.25,mV,schematic
bow,tt,1.219,mV,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up time | at most 40 | 38.25 | us | ss_cold ramp_us=10 | 35.5 | 38.25 | met on the schematic |
| Spread | at least -5, at most 5 | 4.5 | mV | tt | -3.25 | 4.5 | met on the schematic |
| Model against the core | at most 1 |  | mV |  |  |  | not measured |
| Bow | at most 0.4 | 1.219 | mV | tt | 1.219 | 1.219 | missed on the schematic (stretch) |
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "own.toml").write_text(OWN)
    (tmp_path / "signoff" / "pending").write_text(
        "# open items\nasstrim:spec:model_match   the model is not built yet\nlogic_flow   not built\n")
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "netlists").mkdir()
    for name in ("core.spice", "ota.schematic.spice", "buffer.schematic.spice"):
        (run / "netlists" / name).write_text("* netlist\n")
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "spec" / "table.md").write_text(TABLE)
    return tmp_path


def render(project):
    return datasheet.render(project / "run", "the test run", project / "signoff" / "own.toml",
                            project / "signoff" / "pending")


def row(text, about):
    lines = [line for line in text.split("\n") if line.startswith(f"| {about} |")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].strip("|").split("|")]


def test_each_row_gets_its_figures_limit_source_and_status(project):
    text = render(project)
    assert row(text, "Start-up time") == ["Start-up time", "at most 40 us", "36.04 (10 us), 35.5 (100 us)", "38.25",
                                          "extracted core, other blocks schematic", "met"]
    assert row(text, "Spread")[1:3] == ["-5 to 5 mV", "-3.25 to 4.5"]
    assert row(text, "Model against the core")[1:] == ["at most 1 mV", "", "", "model", "open"]
    assert row(text, "Bow")[1:] == ["at most 0.4 mV (stretch)", "1.219", "", "extracted core, other blocks schematic",
                                    "missed (stretch)"]
    assert text.index("### Rows of the specification") < text.index("| Start-up time") < text.index(
        "### Rows of the project") < text.index("| Bow")
    assert "- Model against the core (model_match): the model is not built yet" in text
    assert "- logic_flow: not built" in text


def test_the_generated_block_is_replaced_in_place(project, tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Sheet\n\nBefore.\n\n{datasheet.BEGIN}\nstale table\n{datasheet.END}\n\nAfter.\n")
    datasheet.update(document, render(project))
    text = document.read_text()
    assert text.startswith("# Sheet\n\nBefore.\n\n" + datasheet.BEGIN)
    assert text.endswith(datasheet.END + "\n\nAfter.\n")
    assert "stale table" not in text and "| Bow |" in text

    document.write_text("# Sheet without markers\n")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.update(document, render(project))


def test_a_missing_or_garbled_run_fails(project):
    values = project / "run" / "spec" / "values.csv"
    values.write_text(VALUES.replace("36.0394", "36.0x94"))
    with pytest.raises(datasheet.DatasheetError, match="reads"):
        render(project)

    values.write_text(VALUES + "stray,tt,1.0,V,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="stray"):
        render(project)

    values.write_text(VALUES.replace("ss_cold ramp_us=10", "ff_hot ramp_us=10"))
    with pytest.raises(datasheet.DatasheetError, match="no corner"):
        render(project)

    values.write_text(VALUES)
    (project / "run" / "spec" / "table.md").write_text(TABLE.replace("| Bow |", "| Bow of VREF |"))
    with pytest.raises(datasheet.DatasheetError, match="no row 'Bow'"):
        render(project)

    (project / "run" / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        render(project)


def test_a_row_simulated_on_another_netlist_is_refused(project):
    values = project / "run" / "spec" / "values.csv"
    values.write_text(VALUES.replace("bow,tt,1.219,mV,schematic", "bow,tt,1.219,mV,layout"))
    with pytest.raises(datasheet.DatasheetError, match="bow"):
        render(project)


def test_figures_are_rounded_half_up_from_their_decimal_value():
    assert datasheet.number(28.025, "ppm/C") == "28.03"
    assert datasheet.number(-33.3178, "mV") == "-33.32"
    assert datasheet.number(0.1133749, "uA") == "0.1134"
    assert datasheet.number(1.15019, "V") == "1.1502"
    assert datasheet.number(1200.4, "s") == "1200"
    assert datasheet.number(75.30404, "dB") == "75.3"
    assert datasheet.number(0.0, "codes") == "0"
