"""Shared helpers of the measurement tests"""

import subprocess
import sys

import pytest


@pytest.fixture
def run_failing(tmp_path):
    """Run a measurement as its bench does, on the tables in tmp_path, and check that it fails."""
    def run(module, **env):
        result = subprocess.run([sys.executable, "-m", f"measure.{module}"],
                                env={"SIGNOFF_DIR": str(tmp_path), "PATH": "", **env},
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "measure error" in result.stderr
        return result
    return run
