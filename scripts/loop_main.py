"""Main job: the loop bench at one corner"""

import argparse
import re
import subprocess
import sys

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")


def rows_of(lines):
    """The verdict of each row that signoff sim printed, as (name, verdict, rest)."""
    found = []
    for line in lines:
        match = ROW.match(line.strip())
        if match:
            found.append(match.groups())
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--config", default="signoff/legpll.toml")
    parser.add_argument("--out", default="build/loop")
    args = parser.parse_args()

    # run the bench, echoing its output as it comes
    command = [args.signoff, "sim", args.config, "loop", "--corner", args.corner, "--out", args.out]
    print("running: " + " ".join(command), flush=True)
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    for line in process.stdout:
        sys.stdout.write(line)
        lines.append(line)
    process.wait()

    # judge whether the loop ran at all
    rows = rows_of(lines)
    figures = [line for line in lines if line.startswith(f"loop {args.corner}:")]
    if not figures or not rows:
        print(f"\nThe loop bench did not run to its figures at {args.corner} (signoff exit {process.returncode}).")
        return 1

    # name what is left unmet
    unmet = [(name, verdict, rest.strip(" :")) for name, verdict, rest in rows if verdict != "met"]
    print()
    if unmet:
        print(f"The loop ran at {args.corner}. Rows it leaves unmet there:")
        for name, verdict, rest in unmet:
            print(f"  {name}: {verdict}{': ' + rest if rest else ''}")
    else:
        print(f"The loop ran at {args.corner} and every row of the loop bench is met there.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
