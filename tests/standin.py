# ------------------------------------------------------------------------------
# standin.py  Bench decks run around stand-in cells
# ------------------------------------------------------------------------------

import os
import re
import subprocess

from kohlinkclock import spice

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def set_params(standin, overrides):
    """Stand-in text with each named .param value replaced; every name must be found."""
    for name, value in (overrides or {}).items():
        standin, count = re.subn(rf"(\.param .*\b{name}=)\S+", rf"\g<1>{value}", standin, count=1)
        assert count == 1, name
    return standin


def run(tmp_path, deck, standin, title):
    """ngspice on the deck below its title line, with vdd and the stand-in ahead; returns the log."""
    text = f"* {title}\n.param vdd=1.8\n" + standin + "\n" + deck.split("\n", 1)[1]
    (tmp_path / "deck.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=600)
    return result.stdout + result.stderr


def printed(log):
    """Every value the log prints as 'name = number', in order, by name."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def last_printed(log):
    """The last value printed under each name."""
    return {name: values[-1] for name, values in printed(log).items()}
