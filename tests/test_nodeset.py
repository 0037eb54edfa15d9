import pytest

from orgion import nodeset

LOG = """\
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                    3.29998
xdut.csa_p                             2.47501
xdut.xcore.xamp.xrtb.dt                      0
xdut.xcore.xamp.xcf1.1                 1.00023
xdut.shape                             0.61338
vsupply#branch                    -1.30000e-05

No. of Data Rows : 7505
"""


def test_nodes_inside_the_instance_without_plates_or_thermal_nodes():
    assert nodeset.operating_point(LOG) == [("xdut.csa_p", 2.47501), ("xdut.shape", 0.61338)]


def test_lines_are_a_continued_nodeset():
    nodes = [(f"xdut.node{index}", 0.5) for index in range(40)]
    lines = nodeset.nodeset_lines(nodes).splitlines()
    assert lines[0].startswith(".nodeset v(xdut.node0)=0.5000")
    assert all(line.startswith("+ ") for line in lines[1:])
    assert all(len(line) <= nodeset.WIDTH for line in lines)
    assert sum(line.count("v(") for line in lines) == 40


@pytest.mark.parametrize("log", [
    "Note: Transient op started\n" + LOG,
    LOG.replace("Initial Transient Solution", "Something else"),
    LOG.replace("xdut.", "xother."),
])
def test_a_log_without_a_dc_solution_inside_the_instance_is_refused(log):
    with pytest.raises(nodeset.LogError):
        nodeset.operating_point(log)


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    assert nodeset.main([str(tmp_path / "run.log")]) == 1
    assert "error" in capsys.readouterr().err
