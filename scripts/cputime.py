#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cputime.py    CPU time of every process a sign-off run starts
# ------------------------------------------------------------------------------

"""Usage: python3 scripts/cputime.py OUT.csv STOP_FILE

Started in the background by the shell that then runs the sign-off, it samples
every process below that shell every 0.2 s until STOP_FILE appears, and writes
one line a process: its pid, command, working folder, first and last time seen
(s since the epoch) and CPU time (user and system, s). A process's CPU time is
its last sample, so up to 0.2 s of its end is missed, and a process that lives
under 0.2 s may not show at all.
"""

import csv
import os
import sys
import time

INTERVAL = 0.2
TICK = os.sysconf("SC_CLK_TCK")


def processes():
    """{pid: (parent pid, command, CPU seconds, start tick)} of every process now running."""
    found = {}
    for entry in os.listdir("/proc"):
        if not entry.isdigit():
            continue
        try:
            with open(f"/proc/{entry}/stat") as handle:
                text = handle.read()
        except OSError:
            continue
        # the command may hold spaces, so the fields are counted from its ')'
        command = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        found[int(entry)] = (int(fields[1]), command, (int(fields[11]) + int(fields[12])) / TICK, fields[19])
    return found


def below(root, table):
    """The pids that descend from root."""
    children = {}
    for pid, (parent, _, _, _) in table.items():
        children.setdefault(parent, []).append(pid)
    found, stack = set(), [root]
    while stack:
        for child in children.get(stack.pop(), []):
            found.add(child)
            stack.append(child)
    return found


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    out, stop = argv[1], argv[2]
    root, own = os.getppid(), os.getpid()
    seen = {}
    while not os.path.exists(stop):
        table = processes()
        moment = time.time()
        for pid in below(root, table) - {own}:
            _, command, cpu, start = table[pid]
            try:
                folder = os.readlink(f"/proc/{pid}/cwd")
            except OSError:
                continue
            # a pid can come back for a later process, told apart by its start
            record = seen.setdefault((pid, start), [command, folder, moment, moment, cpu])
            record[0], record[1], record[3], record[4] = command, folder, moment, cpu
        time.sleep(INTERVAL)
    with open(out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "command", "folder", "first", "last", "cpu_s"])
        for (pid, _), (command, folder, first, last, cpu) in sorted(seen.items()):
            writer.writerow([pid, command, folder, f"{first:.1f}", f"{last:.1f}", f"{cpu:.2f}"])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
