"""Bench log follower"""

import os
import signal
import subprocess
import sys
import time

from legpll import sim

FOLLOWER = sim.ROOT / "scripts/follow_log.py"


def test_follower_skips_the_last_run_and_drains_on_stop(tmp_path):
    log = tmp_path / "run" / "command.log"
    log.parent.mkdir()
    log.write_text("last run\n")
    os.utime(log, (time.time() - 60, time.time() - 60))
    follower = subprocess.Popen([sys.executable, str(FOLLOWER), str(log), "--poll", "0.05"],
                                stdout=subprocess.PIPE, text=True)
    time.sleep(0.5)

    # replace the log as signoff does, then write to it in two parts
    print("new log: fit, then cold start")
    log.unlink()
    with log.open("w") as handle:
        handle.write("fit\n")
        handle.flush()
        time.sleep(0.3)
        handle.write("cold start\n")
    follower.send_signal(signal.SIGTERM)
    output, _ = follower.communicate(timeout=10)
    assert output == "fit\ncold start\n"
    assert follower.returncode == 0


def test_follower_waits_for_a_log_that_is_not_there_yet(tmp_path):
    log = tmp_path / "command.log"
    follower = subprocess.Popen([sys.executable, str(FOLLOWER), str(log), "--poll", "0.05"],
                                stdout=subprocess.PIPE, text=True)
    time.sleep(0.3)
    log.write_text("bench at tt\n")
    time.sleep(0.3)
    follower.send_signal(signal.SIGTERM)
    output, _ = follower.communicate(timeout=10)
    assert output == "bench at tt\n"
