"""Shared test fixtures"""

import os
from pathlib import Path

import pytest

from bados import lut, pelgrom

ROOT = Path(__file__).resolve().parent.parent
LUT_DIR = ROOT / "build" / "lut"
DEVICES = ["nfet_01v8", "pfet_01v8"]

# seconds of each test's setup, and the results whose line is written
setup_seconds = {}
written = set()


@pytest.hookimpl(wrapper=True)
def pytest_report_teststatus(report, config):
    """With -v, the line of each test ends in the seconds of its setup and call"""
    status = yield
    if report.when == "setup":
        setup_seconds[report.nodeid] = report.duration
    category, letter, word = status
    # The closing summary asks again, and keeps the plain word
    if config.get_verbosity() < 1 or not word or (report.nodeid, report.when) in written:
        return status
    written.add((report.nodeid, report.when))
    markup = {}
    if isinstance(word, tuple):
        word, markup = word
    seconds = report.duration + (setup_seconds.get(report.nodeid, 0.0) if report.when == "call" else 0.0)
    return category, letter, (f"{word} {seconds:.1f} s", markup)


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
