# ------------------------------------------------------------------------
# test_python_env.py  choice and set-up of make's Python
# ------------------------------------------------------------------------
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "python_env.sh"

# A stand-in interpreter. Its behaviour is read from files beside it: 'has'
# makes imports succeed, 'pip' is refuse, accept or fail, 'venv' is make or
# fail. Every call is appended to calls.log in the test's folder.
FAKE = r"""#!/bin/sh
here=$(cd "$(dirname "$0")" && pwd)
echo "$0 $*" >> "$LOG"
case "$1" in
  -c) [ -e "$here/has" ] ;;
  -m)
    case "$2" in
      pip)
        case "$(cat "$here/pip")" in
          accept) touch "$here/has" ;;
          refuse) echo "error: externally-managed-environment" >&2; exit 1 ;;
          *) echo "ERROR: no network" >&2; exit 1 ;;
        esac ;;
      venv)
        [ "$(cat "$here/venv")" = make ] || { echo "ensurepip is not available" >&2; exit 1; }
        mkdir -p "$3/bin"
        cp "$0" "$3/bin/python3"
        cp "$here/venv_pip" "$3/bin/pip"
        echo make > "$3/bin/venv" ;;
    esac ;;
esac
"""


def host(folder, has=False, pip="refuse", venv="make", venv_pip="accept"):
    folder.mkdir(parents=True, exist_ok=True)
    python = folder / "python3"
    python.write_text(FAKE)
    python.chmod(0o755)
    (folder / "pip").write_text(pip)
    (folder / "venv").write_text(venv)
    (folder / "venv_pip").write_text(venv_pip)
    if has:
        (folder / "has").touch()
    return python


def choose(tmp_path, python, venv="venv"):
    log = tmp_path / "calls.log"
    log.touch()
    run = subprocess.run(["sh", str(SCRIPT), str(python), str(tmp_path / venv)], cwd=tmp_path,
                         capture_output=True, text=True, env={"PATH": "/usr/bin:/bin", "LOG": str(log)})
    return run, log.read_text()


# ------------------------------------------------------------------------
# Choices
# ------------------------------------------------------------------------
def test_host_with_packages_is_kept(tmp_path):
    python = host(tmp_path / "host", has=True)
    run, calls = choose(tmp_path, python)
    assert run.returncode == 0
    assert run.stdout.strip() == str(python)
    assert "pip" not in calls and not (tmp_path / "venv").exists()


def test_host_that_accepts_pip_is_kept(tmp_path):
    python = host(tmp_path / "host", pip="accept")
    run, calls = choose(tmp_path, python)
    assert run.returncode == 0
    assert run.stdout.strip() == str(python)
    assert "-m pip install" in calls and not (tmp_path / "venv").exists()


def test_host_that_refuses_pip_gets_a_venv(tmp_path):
    python = host(tmp_path / "host", pip="refuse")
    run, calls = choose(tmp_path, python)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == str(tmp_path / "venv" / "bin" / "python3")
    assert "PEP 668" in run.stderr
    assert f"{tmp_path / 'venv'}/bin/python3 -m pip install" in calls


def test_pip_failing_otherwise_also_gets_a_venv_and_says_why(tmp_path):
    python = host(tmp_path / "host", pip="fail")
    run, _ = choose(tmp_path, python)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == str(tmp_path / "venv" / "bin" / "python3")
    assert "no network" in run.stderr


def test_venv_made_earlier_is_used_without_pip(tmp_path):
    python = host(tmp_path / "host", pip="refuse")
    host(tmp_path / "venv" / "bin", has=True)
    run, calls = choose(tmp_path, python)
    assert run.returncode == 0
    assert run.stdout.strip() == str(tmp_path / "venv" / "bin" / "python3")
    assert "pip" not in calls


# ------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------
def test_missing_venv_module_fails_and_names_the_package(tmp_path):
    python = host(tmp_path / "host", pip="refuse", venv="fail")
    run, _ = choose(tmp_path, python)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "python3-venv" in run.stderr


def test_pip_failing_in_the_venv_fails(tmp_path):
    python = host(tmp_path / "host", pip="refuse", venv_pip="fail")
    run, _ = choose(tmp_path, python)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "could not install" in run.stderr


def test_host_not_on_path_fails(tmp_path):
    run, _ = choose(tmp_path, tmp_path / "nowhere" / "python3")
    assert run.returncode == 1
    assert run.stdout == ""
    assert "not on PATH" in run.stderr


@pytest.mark.parametrize("arguments", [[], ["python3"], ["python3", "venv", "extra"]])
def test_wrong_arguments_fail(tmp_path, arguments):
    run = subprocess.run(["sh", str(SCRIPT), *arguments], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 2
    assert run.stdout == ""
