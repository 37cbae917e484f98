"""Bench log follower"""

import argparse
import os
import signal
import sys
import time
from pathlib import Path


def follow(log, poll=0.5, out=sys.stdout):
    """Copy the lines of a log that appears after the start to out, until SIGTERM, then the rest."""
    began = time.time()
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    handle, inode = None, None
    while True:
        ending = bool(stopping)

        # signoff empties the run folder first, so a log older than the start is the last run's
        try:
            status = os.stat(log)
        except FileNotFoundError:
            status = None
        if status and status.st_ino != inode and status.st_mtime >= began - 0.1:
            if handle:
                handle.close()
            handle = open(log, errors="replace")
            inode = status.st_ino

        # copy what has come since the last look
        if handle:
            text = handle.read()
            if text:
                out.write(text)
                out.flush()
        if ending:
            return
        time.sleep(poll)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", type=Path)
    parser.add_argument("--poll", type=float, default=0.5)
    args = parser.parse_args()
    follow(args.log, args.poll)


if __name__ == "__main__":
    main()
