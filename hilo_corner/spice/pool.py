"""Worker processes for ngspice runs: spawned, deaf to Ctrl-C, and ended at once when the parent stops.

Ctrl-C in a terminal (and `kill -INT` to a process group) signals every process of the group at once. The parent
owns the interrupt (cli.py turns SIGINT and SIGTERM into Interrupted, which stops its workers); a worker ignores
SIGINT, so it never dies half-way through taking or answering a run. A worker that dies all the same (killed, or
signalled before it could ignore the signal) breaks its pool: whoever waits on it gets BrokenProcessPool at once,
never a wait for an answer that cannot come, as with a multiprocessing.Pool, which replaces a dead worker and
loses its run.
"""
from __future__ import annotations

import signal
from collections.abc import Iterator
from concurrent.futures import ProcessPoolExecutor
from contextlib import contextmanager
from multiprocessing import get_context


class Interrupted(KeyboardInterrupt):
    """The run was told to stop (SIGINT or SIGTERM, or another thread's stop): no error of the work itself."""

    def __init__(self, signal_number: int = signal.SIGINT):
        super().__init__(signal.Signals(signal_number).name)
        self.signal_number = signal_number


def _ignore_interrupt() -> None:
    signal.signal(signal.SIGINT, signal.SIG_IGN)


def start_pool(workers: int) -> ProcessPoolExecutor:
    """`workers` spawned processes, each started when a run needs it, each ignoring SIGINT."""
    return ProcessPoolExecutor(workers, mp_context=get_context("spawn"), initializer=_ignore_interrupt)


def end_pool(pool: ProcessPoolExecutor, at_once: bool) -> None:
    """Every worker ended and reaped, so that its CPU time counts in RUSAGE_CHILDREN: at once (killed, its run in
    flight lost; every finished run is cached already; every future not done breaks), or after the runs queued."""
    if at_once:
        # no public way to end a worker before Python 3.14's ProcessPoolExecutor.kill_workers
        workers = list((pool._processes or {}).values())
        for process in workers:
            process.kill()
        manager = pool._executor_manager_thread
        if workers and manager is not None:
            # The pool's own thread sees its workers gone and breaks every future not done (BrokenProcessPool), closing
            # the queue they read. A shutdown asked first may reach it before the workers' end does: it then cancels
            # the futures not yet started, which no waiter on them is ever told of, and waits on queue writes that no
            # worker will read.
            manager.join()
    pool.shutdown(wait=True)


@contextmanager
def worker_pool(workers: int) -> Iterator[ProcessPoolExecutor]:
    """A pool for one block: its workers killed if the block raises (an interrupt too), else ended after its runs."""
    pool = start_pool(workers)
    try:
        yield pool
    except BaseException:
        end_pool(pool, at_once=True)
        raise
    end_pool(pool, at_once=False)
