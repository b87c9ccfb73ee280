"""The flow bench's own readers (fiel/flow_bench.py): DRC report databases, the timing sessions' logs, the power
report. Each test feeds a short text of the tools' form; none runs a tool."""
import pytest

from fiel import flow_bench as fb

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC</description>
 <categories>
  <category><name>M1.j</name><description>Min. global Metal1 density</description></category>
  <category><name>AFil.g</name><description>Min. global Activ density</description></category>
  <category><name>M2.b</name><description>Min. Metal2 space</description></category>
 </categories>
 <cells><cell><name>fiel_ctrl</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""


def item(rule):
    return (f"  <item><category>'{rule}'</category><cell>fiel_ctrl</cell><visited>false</visited>"
            f"<multiplicity>1</multiplicity><values><value>polygon: (0,0;0,1;1,1;1,0)</value></values></item>")


def test_drc_markers_counted_per_rule(tmp_path):
    db = tmp_path / "a.lyrdb"
    db.write_text(LYRDB.format(items="\n".join([item("M1.j"), item("M2.b"), item("M2.b")])))
    assert fb.drc_markers(db) == {"M1.j": 1, "M2.b": 2}


def test_drc_clean_database_has_no_marker(tmp_path):
    db = tmp_path / "clean.lyrdb"
    db.write_text(LYRDB.format(items=""))
    assert fb.drc_markers(db) == {}


def test_drc_database_without_items_raises(tmp_path):
    db = tmp_path / "cut.lyrdb"
    text = LYRDB.format(items=item("M1.j"))
    db.write_text(text[:text.index(" <items>")] + "</report-database>\n")
    with pytest.raises(fb.FlowError):
        fb.drc_markers(db)


def test_drc_file_that_is_not_a_database_raises(tmp_path):
    db = tmp_path / "log.lyrdb"
    db.write_text("KLayout DRC run completed\n")
    with pytest.raises(fb.FlowError):
        fb.drc_markers(db)


def test_drc_xml_of_another_kind_raises(tmp_path):
    db = tmp_path / "other.lyrdb"
    db.write_text("<report><categories/><items/></report>\n")
    with pytest.raises(fb.FlowError):
        fb.drc_markers(db)


def sta_log(setup, hold, check_setup=""):
    return ("Startpoint: u_x\n   0.649   slack (MET)\n"
            f"fiel_sta check_setup\n{check_setup}fiel_sta slack\n"
            f"worst slack max {setup}\nworst slack min {hold}\nfiel_sta end\n")


def test_sta_log_read():
    assert fb.parse_sta(sta_log("0.6494", "-0.0120"), "slow") == {"setup_slack_ns": 0.6494, "hold_slack_ns": -0.012}


def test_worst_of_two_corners():
    corners = {"slow": fb.parse_sta(sta_log("0.65", "0.22"), "slow"),
               "fast": fb.parse_sta(sta_log("2.18", "-0.03"), "fast")}
    assert fb.worst(corners, "setup_slack_ns") == 0.65
    assert fb.worst(corners, "hold_slack_ns") == -0.03


def test_sta_log_without_slack_section_raises():
    text = sta_log("0.65", "0.22").replace("fiel_sta slack\n", "")
    with pytest.raises(fb.FlowError):
        fb.parse_sta(text, "slow")


def test_sta_log_missing_hold_line_raises():
    text = sta_log("0.65", "0.22").replace("worst slack min 0.22\n", "")
    with pytest.raises(fb.FlowError):
        fb.parse_sta(text, "fast")


def test_sta_untimed_design_raises():
    with pytest.raises(fb.FlowError):
        fb.parse_sta(sta_log("1e+30", "1e+30"), "slow")


def test_check_setup_allows_only_the_asynchronous_reset():
    reset = "Warning: There is 1 input port missing set_input_delay.\n  rst_n\n"
    assert fb.parse_sta(sta_log("0.5", "0.1", reset), "slow")["setup_slack_ns"] == 0.5
    other = "Warning: There is 1 input port missing set_input_delay.\n  sign\n"
    with pytest.raises(fb.FlowError):
        fb.parse_sta(sta_log("0.5", "0.1", other), "slow")
    unconstrained = "Warning: There are 12 unconstrained endpoints.\n  u_a/D\n"
    with pytest.raises(fb.FlowError):
        fb.parse_sta(sta_log("0.5", "0.1", unconstrained), "slow")


POWER = """Annotated {annotated} pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.731629e-03 1.383853e-05 2.655273e-07 1.745733e-03  51.6%
Combinational        4.665307e-05 8.564658e-05 3.779027e-07 1.326775e-04   3.9%
Clock                1.077256e-03 4.254812e-04 1.715366e-07 1.502908e-03  44.4%
------------------------------------------------------------------------
Total                2.855540e-03 5.249659e-04 8.149617e-07 3.381321e-03 100.0%
                            84.4%        15.5%         0.0%
fiel_power pins 12488
"""


def test_power_total_in_mw():
    assert fb.parse_power(POWER.format(annotated=12575)) == pytest.approx(3.381321)


def test_power_with_unmatched_vcd_names_raises():
    with pytest.raises(fb.FlowError):
        fb.parse_power(POWER.format(annotated=87))


def test_power_without_total_row_raises():
    text = "\n".join(line for line in POWER.format(annotated=12575).splitlines() if not line.startswith("Total"))
    with pytest.raises(fb.FlowError):
        fb.parse_power(text)


def test_power_without_vcd_annotation_raises():
    text = "\n".join(line for line in POWER.format(annotated=12575).splitlines() if not line.startswith("Annotated"))
    with pytest.raises(fb.FlowError):
        fb.parse_power(text)


def test_vcd_interval_from_its_timescale(tmp_path):
    vcd = tmp_path / "a.vcd"
    vcd.write_text("$timescale\n  1fs\n$end\n$scope module fiel_ctrl $end\n$var wire 1 ! lock $end\n$upscope $end\n"
                   "$enddefinitions $end\n#31615384236\n$dumpvars\n1!\n$end\n#41749999499\n0!\n")
    t0, t1 = fb.vcd_interval_us(vcd)
    assert t0 == pytest.approx(31.615384236)
    assert t1 == pytest.approx(41.749999499)
