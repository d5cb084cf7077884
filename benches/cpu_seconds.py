#!/usr/bin/env python3
"""Prints the CPU time so far of the ngspice run that called it through its shell command."""

import os
import sys


def stat_fields(pid):
    """Fields of /proc/PID/stat after the command name, which may hold spaces."""
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def ngspice_cpu_seconds(pid):
    """User and system seconds of the nearest ngspice process at or above pid."""
    while pid > 1:
        name, fields = stat_fields(pid)
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise LookupError("no ngspice process above this one")


def main():
    figure = sys.argv[1] if len(sys.argv) > 1 else "cpu_s"
    try:
        seconds = ngspice_cpu_seconds(os.getppid())
    except (LookupError, OSError, ValueError) as error:
        print(f"Error: cpu_seconds: {error}")
        return 1
    print(f"{figure} = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
