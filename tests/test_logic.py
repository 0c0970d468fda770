"""Sequencer bench script"""

import os
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def project_copy(folder, netlist=True):
    """The RTL, the benches and, if asked, the synthesised netlist, in a folder of their own."""
    for part in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / part, folder / part)
    if netlist:
        (folder / "build/seq").mkdir(parents=True)
        shutil.copy(ROOT / "build/seq/balfilt_seq.v", folder / "build/seq")
    return folder


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder / "work"))
    (folder / "work").mkdir()
    return subprocess.run(["bash", "benches/logic/run.sh"], cwd=folder, env=environment,
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    done = run(project_copy(tmp_path, netlist=False))
    assert done.returncode != 0
    assert "running seq_tb" in done.stdout
    assert "unknown_outputs" not in done.stdout
    assert "missing" in done.stderr


def test_stale_netlist_fails(tmp_path):
    folder = project_copy(tmp_path)
    # Touch the RTL after the netlist, as an edit without make seq does
    later = time.time() + 10
    os.utime(folder / "rtl/balfilt_seq.sv", (later, later))
    done = run(folder)
    assert done.returncode != 0
    assert "older" in done.stderr


def test_compile_error_fails(tmp_path):
    folder = project_copy(tmp_path)
    rtl = folder / "rtl/balfilt_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    done = run(folder)
    assert done.returncode != 0
    assert "failures" not in done.stdout
    assert "iverilog failed on seq_tb" in done.stderr


def test_bench_without_figure_fails(tmp_path):
    folder = project_copy(tmp_path)
    bench = folder / "benches/logic/seq_tb.sv"
    bench.write_text(bench.read_text().replace('$display("failures = %0d", failures);', ""))
    done = run(folder)
    assert done.returncode != 0
    assert "printed no failures" in done.stderr
