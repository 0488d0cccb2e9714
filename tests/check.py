"""Pass and fail counting shared by the Python test scripts, as tests/check.tcl is for Tcl."""

passed = 0
failed = 0


def check(name, condition, detail=""):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAILED {name}{': ' + detail if detail else ''}")


def summary():
    """Prints the counts and returns the exit code: 1 when a check failed or none ran."""
    print(f"{passed} passed, {failed} failed")
    return 1 if failed or not passed else 0
