"""Worker cap tests."""

import os
import re
import threading
from pathlib import Path

import pytest

from leida import cli, jobs

ROOT = Path(__file__).resolve().parents[1]


def thread_of(_):
    return threading.get_ident()


def process_of(_):
    return os.getpid()


def test_cap_of_one_runs_in_the_caller(monkeypatch):
    monkeypatch.setenv(jobs.VARIABLE, "1")
    assert set(jobs.thread_map(thread_of, range(8))) == {threading.get_ident()}
    assert set(jobs.process_map(process_of, range(4))) == {os.getpid()}


def test_cap_bounds_the_threads(monkeypatch):
    monkeypatch.setenv(jobs.VARIABLE, "3")
    barrier = threading.Barrier(3, timeout=60)

    # Hold three workers at once so that the pool must have started three
    def meet(_):
        barrier.wait()
        return threading.get_ident()

    assert len(set(jobs.thread_map(meet, range(3)))) == 3
    assert len(set(jobs.thread_map(thread_of, range(12)))) <= 3


def test_workers_take_the_smaller_of_cap_and_jobs(monkeypatch):
    monkeypatch.setenv(jobs.VARIABLE, "4")
    assert [jobs.workers(count) for count in (0, 1, 3, 4, 5, 40)] == [1, 1, 3, 4, 4, 4]


def test_unset_cap_is_the_machine(monkeypatch):
    monkeypatch.delenv(jobs.VARIABLE, raising=False)
    assert jobs.cap() == (os.cpu_count() or 1)


@pytest.mark.parametrize("text", ["0", "-1", "1.5", "two", "1e3"])
def test_garbled_cap_is_refused(monkeypatch, text):
    monkeypatch.setenv(jobs.VARIABLE, text)
    with pytest.raises(jobs.JobsError) as caught:
        jobs.cap()
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("value", ["0", "many"])
def test_command_line_refuses_a_garbled_cap(monkeypatch, capsys, value):
    monkeypatch.delenv(jobs.VARIABLE, raising=False)
    assert cli.main(["check", str(ROOT / "designs/proving.toml"), "--jobs", value]) == 2
    assert "--jobs" in capsys.readouterr().err


def test_every_pool_goes_through_the_cap():
    # Only leida/jobs.py may size a pool; every other module maps through it
    sources = list((ROOT / "leida").rglob("*.py")) + list((ROOT / "data").rglob("*.py"))
    pattern = re.compile(r"cpu_count|PoolExecutor|multiprocessing")
    offenders = [str(path.relative_to(ROOT)) for path in sources
                 if path.name != "jobs.py" and pattern.search(path.read_text())]
    print(f"checked {len(sources)} files")
    assert offenders == []
