#!/usr/bin/env python3
"""Runs a signoff sim command and prints its bench's progress lines as they come: follow.py LOG -- COMMAND..."""

import pathlib
import subprocess
import sys
import time

POLL_S = 2.0


def new_lines(path, offset):
    """Whole lines added to path since offset, and the new offset."""
    if not path.is_file():
        return [], 0
    with open(path, "rb") as stream:
        if path.stat().st_size < offset:
            offset = 0
        stream.seek(offset)
        data = stream.read()
    end = data.rfind(b"\n") + 1
    lines = data[:end].decode(errors="replace").splitlines()
    return lines, offset + end


def follow(log, command):
    process = subprocess.Popen(command)
    offset = 0
    while True:
        finished = process.poll() is not None
        lines, offset = new_lines(log, offset)
        for line in lines:
            if line.startswith("progress "):
                print(line[len("progress "):], flush=True)
        if finished:
            return process.returncode
        time.sleep(POLL_S)


if __name__ == "__main__":
    if len(sys.argv) < 4 or sys.argv[2] != "--":
        sys.exit(__doc__)
    sys.exit(follow(pathlib.Path(sys.argv[1]), sys.argv[3:]))
