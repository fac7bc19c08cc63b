#!/usr/bin/env python3
"""Shows a bench's log on the terminal while the process PID runs: follow.py LOG PID.

Prints each new line of LOG as it is written (the file may appear late, or be emptied and written again),
then, once PID has ended, the lines left, and exits 0. It judges nothing: the caller takes PID's exit
status."""
import os
import sys
import time


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    # a child that has ended but is not yet reaped (a zombie) still answers kill 0
    try:
        with open(f"/proc/{pid}/stat") as f:
            return f.read().rsplit(")", 1)[1].split()[0] != "Z"
    except OSError:
        return False


def follow(log, pid, every=1.0):
    pos, ino, part = 0, None, ""
    while True:
        running = alive(pid)
        try:
            st = os.stat(log)
            if st.st_ino != ino or st.st_size < pos:
                ino, pos, part = st.st_ino, 0, ""
            with open(log, errors="replace") as f:
                f.seek(pos)
                text = f.read()
                pos = f.tell()
        except FileNotFoundError:
            text = ""
        text = part + text
        lines = text.split("\n")
        part = lines.pop()
        for line in lines:
            print(line, flush=True)
        if not running:
            if part:
                print(part, flush=True)
            return
        time.sleep(every)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: follow.py LOG PID")
    follow(sys.argv[1], int(sys.argv[2]))
