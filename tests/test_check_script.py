import os
import shutil
import stat
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Stand-ins for make, Python and signoff: each logs its call, and a part named in FAIL fails.
MAKE = """#!/bin/sh
echo "make $*" >> calls
for part in $FAIL; do
  case " $* " in *" $part "*) echo "make: $part broke"; exit 2;; esac
done
echo "made $*"
"""
PYTHON = """#!/bin/sh
echo "python $*" >> calls
case " $FAIL " in *" test "*) echo "1 failed"; exit 1;; esac
echo "9 passed"
"""
SIGNOFF = """#!/bin/sh
echo "signoff $*" >> calls
name=$(basename "$2" .toml)
case " $FAIL " in *" signoff-$name "*) echo "SIGNOFF FAIL $name (not signed off)"; exit 1;; esac
case " $QUIET " in *" $name "*) exit 0;; esac
echo "SIGNOFF OPEN $name: all that failed is pending"
"""


def script(path, text):
    path.write_text(text)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return path


def check(tmp_path, fail="", quiet=""):
    repo = tmp_path / "repo"
    (repo / "tools").mkdir(parents=True)
    shutil.copy(ROOT / "tools" / "check.sh", repo / "tools" / "check.sh")
    stand_ins = tmp_path / "bin"
    stand_ins.mkdir()
    script(stand_ins / "signoff", SIGNOFF)
    environment = dict(os.environ, MAKE=str(script(tmp_path / "make", MAKE)),
                       PYTHON=str(script(tmp_path / "python", PYTHON)), JOBS="2", TEMPLATES="s t",
                       FAIL=fail, QUIET=quiet, PATH=f"{stand_ins}:{os.environ['PATH']}")
    result = subprocess.run(["bash", "tools/check.sh"], cwd=repo, capture_output=True, text=True,
                            env=environment, stdin=subprocess.DEVNULL)
    calls = (repo / "calls").read_text().splitlines() if (repo / "calls").exists() else []
    return result, calls


def summary(output):
    lines = output.splitlines()
    return lines[lines.index("=== make check: summary ===") + 1:]


def test_every_part_passing_ends_zero_with_a_summary_of_parts_and_verdicts_last(tmp_path):
    result, calls = check(tmp_path)

    assert result.returncode == 0
    assert [line.split()[:2] for line in summary(result.stdout)] == [
        ["lib-s", "ok"], ["lib-t", "ok"], ["block-s", "ok"], ["block-t", "ok"], ["block-hd", "ok"], ["test", "ok"],
        ["sizing-check", "ok"],
        ["signoff-sarto_s", "ok"], ["signoff-sarto_t", "ok"], ["lib-hd_ref", "ok"], ["signoff-hd_ref", "ok"],
        ["sarto_s:", "SIGNOFF"], ["sarto_t:", "SIGNOFF"], ["hd_ref:", "SIGNOFF"]]
    assert summary(result.stdout)[-1] == "hd_ref: SIGNOFF OPEN hd_ref: all that failed is pending"
    assert len(calls) == 11


def test_a_failed_template_build_still_runs_the_tests_and_the_other_sign_off_and_ends_non_zero(tmp_path):
    result, calls = check(tmp_path, fail="lib-t")

    assert result.returncode != 0
    states = {line.split()[0]: " ".join(line.split()[1:]) for line in summary(result.stdout)}
    assert states["lib-s"] == "ok" and states["lib-t"] == "failed"
    assert states["block-s"] == "ok"
    assert states["block-t"].startswith("not run: lib-t did not pass")
    assert states["block-hd"] == "ok"
    assert states["test"] == "ok" and states["sizing-check"] == "ok"
    assert states["signoff-sarto_s"] == "ok"
    assert states["signoff-sarto_t"].startswith("not run: lib-t did not pass")
    assert states["sarto_t:"] == "not run"
    assert states["signoff-hd_ref"] == "ok"
    assert not any(call.startswith("signoff run signoff/sarto_t.toml") for call in calls)
    assert any(call.startswith("signoff run signoff/sarto_s.toml") for call in calls)


def test_a_failed_block_is_named_and_its_library_is_still_judged(tmp_path):
    result, calls = check(tmp_path, fail="block-t")

    assert result.returncode != 0
    states = {line.split()[0]: " ".join(line.split()[1:]) for line in summary(result.stdout)}
    assert states["block-t"] == "failed" and states["block-s"] == "ok"
    assert states["signoff-sarto_t"] == "ok"
    assert any(call.startswith("signoff run signoff/sarto_t.toml") for call in calls)


def test_failed_tests_and_a_failed_sign_off_are_named_and_the_run_goes_on(tmp_path):
    result, _ = check(tmp_path, fail="test signoff-sarto_s")

    assert result.returncode != 0
    states = {line.split()[0]: " ".join(line.split()[1:]) for line in summary(result.stdout)}
    assert states["test"] == "failed"
    assert states["signoff-sarto_s"] == "failed"
    assert states["sarto_s:"] == "SIGNOFF FAIL sarto_s (not signed off)"
    assert states["signoff-sarto_t"] == "ok" and states["signoff-hd_ref"] == "ok"


def test_a_sign_off_run_that_prints_no_verdict_fails(tmp_path):
    result, _ = check(tmp_path, quiet="sarto_t")

    assert result.returncode != 0
    assert "signoff-sarto_t  failed: no SIGNOFF line" in summary(result.stdout)
    assert "sarto_t: no SIGNOFF line" in summary(result.stdout)


def test_a_failed_kit_block_is_a_failed_part_and_every_other_part_still_runs(tmp_path):
    result, calls = check(tmp_path, fail="block-hd")

    assert result.returncode != 0
    states = {line.split()[0]: " ".join(line.split()[1:]) for line in summary(result.stdout)}
    assert states["block-hd"] == "failed"
    assert [states[part] for part in ("block-s", "block-t", "test", "signoff-sarto_s", "signoff-sarto_t",
                                      "signoff-hd_ref")] == ["ok"] * 6
    assert len(calls) == 11
