"""Tests of the datasheet generator."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet as ds  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
CONFIG = """
name = "wilrot"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
[[cell]]
name = "wilrot_core"
layout = "build/layout/wilrot_core.gds"
[[spec]]
name = "gain"
figure = "gain.gain_avg"
min = 6.972
max = 7.028
unit = "V/V"
about = "Averaged gain"
[[spec]]
name = "supply_current"
figure = "gain.supply_ma"
max = 0.45
unit = "mA"
about = "Supply current"
[[spec]]
name = "trim_range"
figure = "trim.span_mv"
min = 7.5
unit = "mV"
about = "Trim span"
[[spec]]
name = "offset"
figure = "gain.offset_after_mv"
samples = 3
corners = ["ss_cold"]
max = 1.0
unit = "mV"
about = "Offset after trim"
"""
TABLE = HEAD + (
    "| Averaged gain | at least 6.972, at most 7.028 | 6.98 | V/V | ss_cold | 6.98 | 7.001 | met on the schematic |\n"
    "| Supply current | at most 0.45 | 0.2 | mA | tt | 0.2 | 0.2 | met on the schematic |\n"
    "| Trim span | at least 7.5 | 7.2 | mV | ss_cold | 7.2 | 9.7 | missed on the schematic |\n"
    "| Offset after trim | at most 1 |  | mV |  |  |  | not measured |\n")
VALUES = ("row,where,value,unit,netlist\n"
          "gain,tt,7.001,V/V,schematic\ngain,ss_cold,6.98,V/V,schematic\n"
          "supply_current,tt,0.2,mA,schematic\n"
          "trim_range,tt,9.7,mV,schematic\ntrim_range,tt,9.6,mV,schematic\ntrim_range,ss_cold,7.2,mV,schematic\n")


def make_run(tmp_path, table=TABLE, values=VALUES):
    run = tmp_path / "build" / "signoff" / "wilrot"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(table)
    (run / "spec" / "values.csv").write_text(values)
    for bench, listing in (("gain", "* wilrot_core, extracted by Magic\n* wilrot_ota\n"), ("trim", "* wilrot_ota\n")):
        (run / "spec" / bench / "tt").mkdir(parents=True)
        (run / "spec" / bench / "tt" / "cells.spice").write_text(f"* The cells of bench {bench}\n{listing}")
    config = tmp_path / "wilrot.toml"
    config.write_text(CONFIG)
    return run, ds.read_config(config)


def by_name(run, config, pending=None):
    return {r["name"]: r for r in ds.rows(run, config, pending or {})}


def test_known_table_is_read(tmp_path):
    run, config = make_run(tmp_path)
    table = ds.read_table(run / "spec" / "table.md")
    assert [r["Row"] for r in table] == ["Averaged gain", "Supply current", "Trim span", "Offset after trim"]
    assert table[2]["Status"] == "missed on the schematic"
    r = by_name(run, config)
    assert (r["gain"]["least"], r["gain"]["typ"], r["gain"]["greatest"]) == (6.98, "7.001", 7.001)
    assert r["trim_range"]["typ"] == "9.6 to 9.7"  # both sides at tt
    assert r["gain"]["source"] == "extracted wilrot_core"
    assert r["trim_range"]["source"] == "schematic"
    assert r["gain"]["status"] == "met" and r["trim_range"]["status"] == "missed"
    assert r["offset"]["least"] is None and r["offset"]["status"] == "not measured"
    assert r["offset"]["conditions"] == "ss_cold; 3 mismatch samples"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_picked_in_both_orders(order):
    spec_max, spec_min, spec_two = {"max": 0.45}, {"min": 7.5}, {"min": 6.972, "max": 7.028}
    vals = [("tt", 0.2), ("ss_cold", 0.3), ("ff_hot", 0.25)][::order]
    assert ds.worst(spec_max, vals) == ("ss_cold", 0.3)
    vals = [("tt", 9.7), ("ss_cold", 7.9), ("ff_hot", 10.1)][::order]
    assert ds.worst(spec_min, vals) == ("ss_cold", 7.9)
    # two limits: the least margin, 6.975 (0.003) before 7.02 (0.008)
    vals = [("tt", 7.0), ("ss_cold", 7.02), ("ff_hot", 6.975)][::order]
    assert ds.worst(spec_two, vals) == ("ff_hot", 6.975)
    least, _, greatest = ds.spread(vals, "tt")
    assert (least, greatest) == (6.975, 7.02)


def test_pending_row_is_unmet(tmp_path):
    run, config = make_run(tmp_path)
    (tmp_path / "pending").write_text("# list\nwilrot:spec:trim_range   span short at ss_cold\nother  not a row\n")
    pending = ds.read_pending(tmp_path / "pending", "wilrot")
    assert pending == {"trim_range": "span short at ss_cold"}
    r = by_name(run, config, pending)
    assert r["trim_range"]["status"] == "unmet, pending"
    assert r["gain"]["status"] == "met"


def test_missing_table_fails(tmp_path):
    run, config = make_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(ds.SheetError, match="missing"):
        ds.rows(run, config, {})


@pytest.mark.parametrize("values", [
    VALUES.replace("7.001", "7.0o1"),                       # not a number
    VALUES.replace("row,where", "row,corner"),              # header
    VALUES + "gain,tt\n",                                   # short line
    VALUES.replace("0.2,mA", "nan,mA"),                     # not finite
])
def test_garbled_values_fail(tmp_path, values):
    run, config = make_run(tmp_path, values=values)
    with pytest.raises(ds.SheetError):
        ds.rows(run, config, {})


@pytest.mark.parametrize("table", [
    TABLE.replace("| met on the schematic |\n| Supply", "|\n| Supply", 1),   # a cell short
    TABLE.replace("| Worst |", "| Worse |"),                                # header
    HEAD,                                                                   # no rows
    TABLE + "| Another configuration's row | at most 1 | 1 | V | tt | 1 | 1 | met on the schematic |\n",
])
def test_garbled_table_fails(tmp_path, table):
    run, config = make_run(tmp_path, table=table)
    with pytest.raises(ds.SheetError):
        ds.rows(run, config, {})


def test_table_figure_without_values_fails(tmp_path):
    run, config = make_run(tmp_path, values="\n".join(VALUES.splitlines()[:3]) + "\n")
    with pytest.raises(ds.SheetError, match="not one run"):
        ds.rows(run, config, {})


def test_refused_sample_is_shown_not_dropped(tmp_path):
    run, _ = make_run(tmp_path)
    for n, text in ((1, "offset_before_mv = 0.5\noffset_after_mv = 0.1\n"),
                    (2, "measure.wilrot gain: error: cycle 30: gates moved\n")):
        folder = run / "spec" / "gain" / f"ss_cold_sample_{n}"
        folder.mkdir()
        (folder / "post.log").write_text(text)
    got = ds.sample_offsets(run, "gain", 3)
    assert got[0] == (1, 0.5, 0.1, "")
    assert got[1][:3] == (2, None, None) and "error: cycle 30" in got[1][3]
    assert got[2] == (3, None, None, "not run")


def test_trim_steps_must_reach_code_31(tmp_path):
    run, config = make_run(tmp_path)
    log = "vos0_mv = 9.3\n" + "step_mv = 0.6\n" * 31 + "vos31_mv = {}\n"
    (run / "spec" / "trim" / "tt" / "run.log").write_text(log.format(9.3 - 31 * 0.6))
    assert ds.trim_curves(run, config)["tt"][16] == pytest.approx(9.3 - 16 * 0.6)
    (run / "spec" / "trim" / "tt" / "run.log").write_text(log.format(-9.0))
    with pytest.raises(ds.SheetError, match="code 31"):
        ds.trim_curves(run, config)
    (run / "spec" / "trim" / "tt" / "run.log").write_text("vos0_mv = 9.3\n" + "step_mv = 0.6\n" * 30)
    with pytest.raises(ds.SheetError, match="30 step_mv"):
        ds.trim_curves(run, config)


def test_model_records_absent_say_not_run_and_garbled_fail(tmp_path):
    assert all(v is None for v in ds.model_records(tmp_path / "model").values())
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "nonlinearity.csv").write_text("vx,gain\n2.5,7.0\n")
    with pytest.raises(ds.SheetError, match="header"):
        ds.model_records(tmp_path / "model")
    (tmp_path / "model" / "nonlinearity.csv").write_text("vx_mv,gain\n2.5,seven\n")
    with pytest.raises(ds.SheetError, match="numbers"):
        ds.model_records(tmp_path / "model")
    (tmp_path / "model" / "nonlinearity.csv").write_text("vx_mv,gain\n2.5,7.0\n")
    (tmp_path / "model" / "records.txt").write_text("nl_pct 0.012\n")
    with pytest.raises(ds.SheetError, match="name = value"):
        ds.model_records(tmp_path / "model")


def test_datasheet_names_generator_and_run(tmp_path):
    run, _ = make_run(tmp_path)
    (run / "spec" / "trim" / "tt" / "run.log").write_text("vos0_mv = 9.3\n" + "step_mv = 0.6\n" * 31 + "vos31_mv = -9.3\n")
    out = tmp_path / "doc" / "datasheet.md"
    out.parent.mkdir()
    ds.main([str(run), "--name", "run X", "--config", str(tmp_path / "wilrot.toml"), "--pending",
             str(tmp_path / "none"), "--model", str(tmp_path / "model"), "--out", str(out)])
    text = out.read_text()
    head = text.splitlines()[:3]
    assert head[0] == "# Wilrot datasheet" and "scripts/datasheet.py" in head[2] and "run X" in head[2]
    assert "| trim_range | Trim span | at least 7.5 | 7.2 | 9.6 to 9.7 | 9.7 | mV | 7.2 at ss_cold |" in text
    assert "noise_record.csv): not run." in text
    assert "estimate from .noise with sampled kT/C" in text
    assert "![Trim transfer](plots/trim.png)" in text and (out.parent / "plots" / "trim.png").is_file()


def test_missing_values_stop_the_generator(tmp_path):
    run, _ = make_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="values.csv is missing"):
        ds.main([str(run), "--config", str(tmp_path / "wilrot.toml"), "--out", str(tmp_path / "d.md")])


def test_escaped_pipe_in_a_row_is_one_cell(tmp_path):
    head = "| " + " | ".join(ds.TABLE_HEAD) + " |"
    rule = "|" + "---|" * len(ds.TABLE_HEAD)
    row = "| Largest \\|VG - VREF\\| outside the break | at most 250 | 123.8 | mV | ff_hot | 80.3 | 123.8 | met on the schematic |"
    (tmp_path / "table.md").write_text("\n".join([head, rule, row]) + "\n")
    table = ds.read_table(tmp_path / "table.md")
    assert len(table) == 1 and table[0]["Row"] == "Largest |VG - VREF| outside the break"
    assert table[0]["Status"] == "met on the schematic"
