import sys

import pytest

from sram_meas import logic

LOG = """FAIL at 400702.2 ns: read of row 0 gave xxxx, expected e034
note: 186603 checks, 502 words read back, 518 reads, 337 writes, seed 1
failures = 58
sequencer_tb.sv:638: $finish called at 524098750 (1ps)
"""


def test_known_count():
    assert logic.figure(LOG, "failures") == 58


def test_zero_count():
    assert logic.figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "note: 12 checks\n",
    "failures = \n",
    "failures = 3x\n",
    "failures = -1\n",
    "failures = 0\nfailures = 0\n",
    "",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.figure(text, "failures")


def test_failed_command_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(1)"], tmp_path / "log")


def test_missing_tool_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["no-such-simulator-here"], tmp_path / "log")
