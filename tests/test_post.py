import pytest

from rfmeas import post
from rfmeas.wrdata import TableError


def test_listed_error_becomes_exit_status(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def action(folder):
        raise TableError(f"{folder} holds no table")

    assert post.run("post_test", action, (TableError,)) == 1
    assert "post_test:" in capsys.readouterr().err


def test_action_gets_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    seen = []
    assert post.run("post_test", seen.append, (TableError,)) == 0
    assert seen == [tmp_path]


def test_unlisted_error_is_not_swallowed(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def action(folder):
        raise ZeroDivisionError

    with pytest.raises(ZeroDivisionError):
        post.run("post_test", action, (TableError,))
