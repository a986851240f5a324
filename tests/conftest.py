"""Shared test fixtures"""

import os
from pathlib import Path

import pytest

from bados import lut, pelgrom

ROOT = Path(__file__).resolve().parent.parent
LUT_DIR = ROOT / "build" / "lut"
DEVICES = ["nfet_01v8", "pfet_01v8"]


@pytest.fixture(scope="session")
def tables():
    """The tt and ss_hot tables and the Pelgrom fit of the build, swept here when they are missing or out of date"""
    print("lookup tables and Pelgrom fit in build/lut")
    jobs = min(2, os.cpu_count() or 1)
    lut.build_tables(DEVICES, ["tt", "ss_hot"], LUT_DIR, jobs)
    fit = LUT_DIR / "pelgrom.json"
    if not fit.is_file():
        pelgrom.fit_devices(DEVICES, fit, jobs=jobs)
    return LUT_DIR
