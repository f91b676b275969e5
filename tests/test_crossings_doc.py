from pathlib import Path

import pytest

from crossings_doc import document, read_status

CASES = Path(__file__).resolve().parent / "cases"
TABLE = (CASES / "crossings" / "table.md").read_text()


def make_run(tmp_path, name, table=TABLE):
    folder = tmp_path / "runs" / name / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(table)


def test_document_holds_each_crossing_and_its_exit(tmp_path):
    make_run(tmp_path, "ss_hot_low")
    make_run(tmp_path, "ff_rc_slow")
    status = tmp_path / "status"
    status.write_text("ss_hot_low: exit 0 (--corner ss_cold --at temp=85) on d6097f3\nff_rc_slow: exit 1 (--corner ff_hot_rc_slow) on 0c27904\n")
    text = document(tmp_path / "runs", status)
    assert text.index("## ss_hot_low") < text.index("## ff_rc_slow")
    assert "exited with 1" in text and "finished" in text
    assert "on d6097f3, finished" in text and "on 0c27904, exited" in text
    assert text.count("missed on the schematic") == 2


def test_missing_table_fails(tmp_path):
    status = tmp_path / "status"
    status.write_text("ss_hot_low: exit 0 (--corner ss_cold) on d6097f3\n")
    with pytest.raises(FileNotFoundError):
        document(tmp_path / "runs", status)


def test_empty_table_fails(tmp_path):
    make_run(tmp_path, "ss_hot_low", table="| Row |\n|---|\n")
    status = tmp_path / "status"
    status.write_text("ss_hot_low: exit 0 (--corner ss_cold) on d6097f3\n")
    with pytest.raises(ValueError):
        document(tmp_path / "runs", status)


def test_garbled_status_fails(tmp_path):
    status = tmp_path / "status"
    status.write_text("ss_hot_low exited\n")
    with pytest.raises(ValueError):
        read_status(status)


def test_empty_status_fails(tmp_path):
    status = tmp_path / "status"
    status.write_text("")
    with pytest.raises(ValueError):
        read_status(status)
