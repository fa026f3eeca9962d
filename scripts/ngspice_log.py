"""What in an ngspice log makes its run worthless."""
import re

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|unable to open", re.I | re.M)


def failure(text, returncode):
    """The reason a run failed, from its log and exit code, or None."""
    found = FAILURE.search(text)
    if found:
        return found.group(0).strip()
    if returncode != 0:
        return f"exit {returncode}"
    return None
