"""The one-line reason that a failed ngspice run reports."""

from robdrv.spicerun import failure


def test_signal_is_named():
    assert failure(-9, [], "Doing analysis\n") == "ended by signal 9, last line: Doing analysis"


def test_error_lines_are_given():
    errors = ["Error: timestep too small", "Error: tran simulation(s) aborted"]
    assert failure(1, errors, "") == "exit status 1, Error: timestep too small; Error: tran simulation(s) aborted"


def test_more_than_three_errors_are_counted():
    errors = [f"Error: {n}" for n in range(5)]
    assert failure(0, errors, "").endswith("Error: 2 and 2 more")


def test_empty_log():
    assert failure(1, [], "") == "exit status 1, last line: (empty log)"
