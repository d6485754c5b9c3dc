"""Tests of the progress follower of make loop."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))

from follow import follow, new_lines  # noqa: E402


def test_new_lines_keeps_a_partial_line_for_later(tmp_path):
    log = tmp_path / "command.log"
    assert new_lines(log, 0) == ([], 0)
    log.write_text("progress a\nprogress b")
    lines, offset = new_lines(log, 0)
    assert lines == ["progress a"]
    with open(log, "a") as stream:
        stream.write("\nnote: c\n")
    lines, offset = new_lines(log, offset)
    assert lines == ["progress b", "note: c"]
    assert new_lines(log, offset) == ([], offset)


def test_new_lines_starts_again_on_an_emptied_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("progress old one\nprogress old two\n")
    _, offset = new_lines(log, 0)
    log.write_text("progress new\n")
    assert new_lines(log, offset)[0] == ["progress new"]


def test_follow_prints_progress_only_and_returns_the_exit_code(tmp_path, capsys):
    log = tmp_path / "command.log"
    script = f"open({str(log)!r}, 'w').write('progress tt: run started\\nx = 1\\n'); raise SystemExit(3)"
    assert follow(log, [sys.executable, "-c", script]) == 3
    assert capsys.readouterr().out == "tt: run started\n"
