#!/usr/bin/env python3
"""Prints the CPU time used so far by the nearest ngspice process above this one."""
import os
import sys


def stat_fields(pid):
    return parse_stat(open(f"/proc/{pid}/stat").read())


def parse_stat(text):
    # the command name is in parentheses and may hold spaces
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def ancestor(name, pid):
    while pid > 1:
        command, fields = stat_fields(pid)
        if command == name:
            return pid
        pid = int(fields[1])
    raise LookupError(f"no {name} process above this one")


def cpu_seconds(fields, ticks_per_second):
    # fields start at the state (field 3 of proc(5)); utime and stime are fields 14 and 15
    return (int(fields[11]) + int(fields[12])) / ticks_per_second


def main(argv):
    name = argv[1] if len(argv) > 1 else "ngspice"
    try:
        pid = ancestor(name, os.getppid())
    except (LookupError, OSError) as error:
        print(f"cpu_seconds: {error}", file=sys.stderr)
        return 1
    seconds = cpu_seconds(stat_fields(pid)[1], os.sysconf("SC_CLK_TCK"))
    print(f"{name} cpu seconds {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
