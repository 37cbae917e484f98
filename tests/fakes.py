"""Stand-ins for signoff's corner and for ngspice"""

from legpll import sim


def fake_corner(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return sim.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25", "SIGNOFF_RSCALE": "1",
                       "SIGNOFF_CSCALE": "1", "SIGNOFF_WL": "1", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                       "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)})


def fake_ngspice(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    # slots of the test's own, so that a sign-off running on the machine doesn't hold up the tests
    monkeypatch.setattr(sim, "SLOT_DIR", tmp_path / "slots")
