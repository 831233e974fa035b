# ==============================================================================
# test_flow.py  Dropped instance pins stop the block flow
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"

READ = ("[INFO ODB-0227] LEF file: lef/c2h_x1.lef, created 1 library cells\n"
        "Warning: There are 3 input ports missing set_input_delay.\n")
DROPPED = "[WARNING STA-0201] 1_2_yosys.v line {line}, instance stage_{line} port RN{pin} not found.\n"


def links(log):
    return subprocess.run(["make", "--no-print-directory", "-C", str(FLOW), "links", f"LOG={log}"],
                          capture_output=True, text=True)


def test_log_without_dropped_pins_passes(tmp_path):
    log = tmp_path / "flow.log"
    log.write_text(READ)
    result = links(log)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("count", [1, 2])
def test_dropped_pin_stops_the_flow(tmp_path, count):
    log = tmp_path / "flow.log"
    log.write_text(READ + "".join(DROPPED.format(line=19 + k, pin=k) for k in range(count)))
    result = links(log)
    assert result.returncode != 0
    assert f"block central: {count} instance pins not in the Liberty were left open" in result.stdout
    assert "instance stage_19 port RN0 not found" in result.stdout


@pytest.mark.parametrize("name", ["absent.log", "empty.log", "folder"])
def test_missing_or_empty_log_fails(tmp_path, name):
    (tmp_path / "empty.log").write_text("")
    (tmp_path / "folder").mkdir()
    result = links(tmp_path / name)
    assert result.returncode != 0
    assert "block central: no flow log" in result.stdout
