import os
import subprocess
import sys


class Command:
    """What a signoff command bench shares: its environment, its ngspice runs, its failures."""

    def __init__(self, name):
        self.name = name

    def fail(self, message):
        print(f"{self.name} bench error: {message}", file=sys.stderr)
        sys.exit(1)

    def env(self, variable):
        value = os.environ.get(variable)
        if not value:
            self.fail(f"${variable} is not set: run this bench through signoff")
        return value

    def simulate(self, folder, name, text):
        """Write NAME.sp, run ngspice on it in folder, and fail on a non-zero exit or an error line."""
        deck, log = os.path.join(folder, f"{name}.sp"), os.path.join(folder, f"{name}.log")
        with open(deck, "w") as f:
            f.write(text)
        with open(log, "w") as f:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=subprocess.STDOUT)
        lines = open(log).read().splitlines()
        if done.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in lines):
            self.fail(f"ngspice failed in {name}; see {log}")
