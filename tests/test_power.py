import pytest

from menkap import power
from menkap.codes import RunError

REPORT = """clocks = 1
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Total                  8.75e-06   2.35e-06   1.20e-09   1.11e-05 100.0%
"""


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(RunError, match="missing"):
        power.sta_power(tmp_path, "tt", tmp_path / "sar_logic.v", sdc=tmp_path / "constraint.sdc")


def test_report_reads_total_and_leakage():
    total, leakage = power.parse_report(REPORT, 0, "constraint.sdc")
    assert total == pytest.approx(1.11e-5) and leakage == pytest.approx(1.2e-9)


def test_report_fails_on_sdc_warning_and_clock_count():
    warned = "Warning: /x/constraint.sdc line 22, port 'dac_q' not found.\n" + REPORT
    with pytest.raises(RunError, match="warned"):
        power.parse_report(warned, 0, "constraint.sdc")
    with pytest.raises(RunError, match="clocks"):
        power.parse_report(REPORT.replace("clocks = 1", "clocks = 2"), 0, "constraint.sdc")
    with pytest.raises(RunError, match="OpenSTA failed"):
        power.parse_report("Error: constraint.sdc, 3 invalid command name\n" + REPORT, 1, "constraint.sdc")


# needs OpenSTA, the kit and build/rtl/sar_logic.v (make rtl), and fails without them
def test_flow_constraints_load_the_netlist(tmp_path):
    total, leakage = power.sta_power(tmp_path, "tt", power.ROOT / "build/rtl/sar_logic.v")
    assert total > leakage > 0
    assert "read_sdc " + str(power.SDC) in (tmp_path / "logic_power.tcl").read_text()
    assert "create_clock" not in (tmp_path / "logic_power.tcl").read_text()
