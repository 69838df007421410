# ==========================================================================
# test_runid.py  commit field of the run identifier
# ==========================================================================

import subprocess

import pytest

from aldric import runid


@pytest.fixture
def repository(tmp_path, monkeypatch):
    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=ci", "-c", "user.email=ci@localhost",
                        *arguments], cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "unseen_points.md").write_text("first\n")
    (tmp_path / "source.py").write_text("first\n")
    git("init", "-q")
    git("add", ".")
    git("commit", "-q", "-m", "first")
    monkeypatch.setattr(runid, "ROOT", tmp_path)
    return tmp_path


def test_clean_tree(repository):
    assert len(runid.commit()) == 12


def test_rewritten_report_keeps_commit(repository):
    (repository / "reports" / "unseen_points.md").write_text("second\n")
    assert "+changes" not in runid.commit()


def test_changed_source_marks_commit(repository):
    (repository / "source.py").write_text("second\n")
    assert runid.commit().endswith("+changes")
