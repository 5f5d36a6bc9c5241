# ==============================================================================
# printed.py  figures printed as name = number by a command
# ==============================================================================
import re
import subprocess

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def run(command, **options):
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, **options)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures, result
