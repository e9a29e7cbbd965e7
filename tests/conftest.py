from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def listed_misses():
    """Pytest cases that stay in as misses: rows 'pytest:NODEID  reason' of signoff/pending."""
    misses = {}
    if not PENDING.is_file():
        return misses
    for line in PENDING.read_text().splitlines():
        if line.startswith("pytest:"):
            key, _, reason = line.partition(" ")
            misses[key[len("pytest:"):]] = reason.strip() or "listed in signoff/pending"
    return misses


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True))


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path
