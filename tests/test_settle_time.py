#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
failures = []


def check(name, condition, detail=""):
    print(f"{'ok  ' if condition else 'FAIL'} {name} {detail}")
    if not condition:
        failures.append(name)


# The decks name the include under $ROOT, as the benches do under signoff.
def run(deck):
    with open(os.path.join(CASES, deck)) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, deck)
        with open(path, "w") as handle:
            handle.write(text)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    return result.stdout + result.stderr


# KNOWN ANSWERS
text = run("settle_time.sp")
cases = re.findall(r"^case (\w+): (\S+) us$", text, re.M)
check("four cases", len(cases) == 4, str(cases))
found = re.findall(r"^settle_time_failures = (\S+)$", text, re.M)
check("cases within 0.1 us", found == ["0"], str(found))
check("no ngspice error", not re.search(r"^Error", text, re.M))

# MISSING SIGNAL
text = run("settle_time_missing.sp")
check("missing signal stops with an error", re.search(r"^Error", text, re.M) is not None)
check("missing signal prints no time", not re.search(r"^settle_time = \S", text, re.M))

if failures:
    print(f"{len(failures)} failed: {', '.join(failures)}")
    sys.exit(1)
print("settle time tests passed")
