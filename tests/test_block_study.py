import os
import shutil
import stat
import subprocess
import sys

from sarto import ROOT

ROUTE_LOG = ROOT / "tests" / "cases" / "router_logs" / "t_clean.log"

# A stand-in for make: a run named in FAIL stops in detailed placement, one named in SILENT stops
# with no output at all, and any other run leaves a clean router log.
MAKE = """#!/bin/sh
for argument in "$@"; do
  case $argument in
    block-*) library=${argument#block-} ;;
    BLOCK_FOLDER=*) folder=${argument#*=} ;;
    BLOCK_UTILISATION=*) utilisation=${argument#*=} ;;
  esac
done
echo "make $*" >> "$CALLS"
rm -rf "$folder/$library"
mkdir -p "$folder/$library"
case " $SILENT " in *" $library-$utilisation "*) exit 2;; esac
echo "time of synthesis-$library: 1.00 s wall, 1.00 s user, 0.00 s system"
case " $FAIL " in *" $library-$utilisation "*)
  printf '[INFO DPL-0034] Detailed placement failed on the following 2 instances:\\n' > "$folder/$library/place.log"
  printf '[ERROR DPL-0036] Detailed placement failed.\\n' >> "$folder/$library/place.log"
  echo "Command exited with non-zero status 1"
  echo "time of placement-$library: 1.00 s wall, 1.00 s user, 0.00 s system"
  echo "make: *** [Makefile:1: block-$library] Error 1"
  exit 2;;
esac
cp "$ROUTE_LOG" "$folder/$library/route.log"
"""


def study(tmp_path, *items, fail="", silent=""):
    repo = tmp_path / "repo"
    (repo / "block").mkdir(parents=True)
    shutil.copy(ROOT / "block" / "study.sh", repo / "block" / "study.sh")
    make = tmp_path / "make"
    make.write_text(MAKE)
    make.chmod(make.stat().st_mode | stat.S_IEXEC)
    calls = tmp_path / "calls"
    environment = dict(os.environ, MAKE=str(make), PYTHON=sys.executable, PYTHONPATH=str(ROOT),
                       CALLS=str(calls), ROUTE_LOG=str(ROUTE_LOG), FAIL=fail, SILENT=silent)
    result = subprocess.run(["bash", "block/study.sh", str(tmp_path / "study"), *items], cwd=repo,
                            capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    return result, calls.read_text().splitlines() if calls.exists() else []


def test_each_run_gives_its_router_figures_or_its_failing_step_with_the_first_error(tmp_path):
    result, calls = study(tmp_path, "-j", "2", "hd", "70", "85", "BLOCK_PADDING=1", fail="hd-85")

    assert result.returncode == 1
    header, clean, failed = result.stdout.splitlines()
    assert header.split()[:8] == ["library", "util", "result", "pin_fail", "viol_0", "viol_last", "iters", "cpu_s"]
    assert clean.split() == ["hd", "70", "ok", "0", "19", "0", "3", "5", "0", "2402", "2974", "817", "0", "0",
                             "13", "%"]
    assert failed.split(None, 3) == ["hd", "85", "failed", "placement: [ERROR DPL-0036] Detailed placement failed."]
    assert sorted(calls) == [
        f"make -o .venv/.sarto-setup block-hd BLOCK_FOLDER={tmp_path}/study/hd-{utilisation} "
        f"BLOCK_UTILISATION={utilisation} BLOCK_PADDING=1" for utilisation in (70, 85)]


def test_a_run_that_stops_without_a_word_still_has_its_line(tmp_path):
    result, _ = study(tmp_path, "t", "80", silent="t-80")

    assert result.returncode == 1
    assert result.stdout.splitlines()[1].split() == ["t", "80", "failed", "make:", "no", "output"]


def test_an_item_that_is_no_library_utilisation_or_setting_stops_the_study(tmp_path):
    result, calls = study(tmp_path, "hd", "70", "q")

    assert result.returncode == 2
    assert "'q' is neither" in result.stderr
    assert calls == []
