import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STEP = ROOT / "tools" / "packages.sh"


def run(*arguments, environment=None, prefix=()):
    return subprocess.run([*prefix, str(STEP), *arguments], capture_output=True, text=True,
                          env={**os.environ, **(environment or {})}, timeout=600)


def test_installed_packages_need_nothing():
    result = run("--debian", "make", "--pypi", "pytest")
    assert result.returncode == 0, result.stderr
    assert "installing" not in result.stdout


def test_unknown_debian_package_is_named():
    result = run("--debian", "nokit-package")
    assert result.returncode != 0
    assert "Debian package nokit-package can't be had" in result.stderr


def test_unknown_pypi_package_is_named():
    # No index, so the made-up name never reaches PyPI
    result = run("--pypi", "nokit-package", environment={"PIP_NO_INDEX": "1"})
    assert result.returncode != 0
    assert "PyPI package nokit-package can't be had" in result.stderr


def test_missing_package_without_root_fails():
    # As root the step runs as nobody, so that apt is out of reach
    prefix = ("setpriv", "--reuid=65534", "--regid=65534", "--clear-groups") if os.geteuid() == 0 else ()
    result = run("--debian", "nokit-package", prefix=prefix)
    assert result.returncode == 1
    assert "apt needs root to install nokit-package" in result.stderr


def test_unknown_option_fails():
    result = run("--nokit", "make")
    assert result.returncode == 2
    assert "unknown option --nokit" in result.stderr


def test_name_without_list_fails():
    result = run("make")
    assert result.returncode == 2
    assert "before --debian or --pypi" in result.stderr


def test_empty_list_fails():
    result = run("--debian")
    assert result.returncode == 2
    assert "no package named" in result.stderr
