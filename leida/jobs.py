"""Worker count."""

import os
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor

VARIABLE = "LEIDA_JOBS"


class JobsError(ValueError):
    pass


def parse(text, source=VARIABLE):
    try:
        count = int(str(text).strip())
    except ValueError:
        raise JobsError(f"{source} must be a whole number of workers, got {text!r}") from None
    if count < 1:
        raise JobsError(f"{source} must be at least 1, got {count}")
    return count


def cap():
    """The most workers any pool may start: LEIDA_JOBS when set, else the machine's cores."""
    text = os.environ.get(VARIABLE)
    if text is not None and text.strip():
        return parse(text)
    return os.cpu_count() or 1


def workers(jobs):
    return max(1, min(jobs, cap()))


def thread_map(function, items):
    """Map on threads, for work that waits on ngspice or Magic; one worker runs in the caller."""
    return _map(ThreadPoolExecutor, function, items)


def process_map(function, items):
    """Map on processes, for Python work that holds the interpreter."""
    return _map(ProcessPoolExecutor, function, items)


def _map(executor, function, items):
    items = list(items)
    count = workers(len(items))
    if count == 1:
        return [function(item) for item in items]
    with executor(max_workers=count) as pool:
        return list(pool.map(function, items, chunksize=1))
