import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import ngspice_log  # noqa: E402


def test_clean_log_passes():
    assert ngspice_log.failure("Doing analysis at TEMP = 27\nNo. of Data Rows : 1\n", 0) is None


def test_error_line_names_itself():
    text = "Circuit: x\nError: no such vector vout\n"
    assert ngspice_log.failure(text, 0) == "Error"
    assert ngspice_log.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-06\n", 0) == "Timestep too small"


def test_exit_code_alone_fails():
    assert ngspice_log.failure("", 1) == "exit 1"


def test_error_inside_a_word_is_not_a_failure():
    # a node or note that merely contains the word, not at the start of a line
    assert ngspice_log.failure("Note: detector_error node settled\n", 0) is None
