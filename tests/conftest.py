import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write_wrdata(path, time, *signals):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            fields = []
            for signal in signals:
                fields += [f"{moment:.9e}", f"{signal[index]:.9e}"]
            handle.write(" ".join(fields) + "\n")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", script)],
                          capture_output=True, text=True, env=environment)


def figures(result, name):
    values = []
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        if key == name:
            values.append(float(value))
    return values


@pytest.fixture
def helpers():
    return write_wrdata, run_post, figures
