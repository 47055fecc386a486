"""Executor interface for candidate and Monte Carlo evaluation.

`map(fn, items)` runs fn over items and returns results in order. Local processes
(threads driving ngspice subprocesses) by default; Dask distributed for a cluster
(optional extra `evas[dask]`). Pick with EVAS_EXECUTOR=local|dask[:address]."""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor


def cores() -> int:
    """The cores this process may run on (its CPU affinity: a run pinned with taskset, or
    a container's share), not the machine's count."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except (AttributeError, OSError):
        return os.cpu_count() or 1


class LocalExecutor:
    """Threads, each driving one ngspice process (the GIL is released while it runs)."""

    def __init__(self, workers: int | None = None):
        self.workers = workers or cores()

    def map(self, fn, items):
        items = list(items)
        if not items:
            return []
        with ThreadPoolExecutor(max_workers=min(self.workers, len(items))) as ex:
            return list(ex.map(fn, items))

    def as_completed(self, fn, items):
        """(item, result or exception) pairs in the order they finish."""
        from concurrent.futures import as_completed
        items = list(items)
        if not items:
            return
        with ThreadPoolExecutor(max_workers=min(self.workers, len(items))) as ex:
            futs = {ex.submit(fn, it): it for it in items}
            try:
                for f in as_completed(futs):
                    e = f.exception()
                    yield futs[f], (e if e is not None else f.result())
            except BaseException:
                for f in futs:
                    f.cancel()
                raise

    def close(self):
        pass


class DaskExecutor:
    """Dask distributed: a scheduler address, or a LocalCluster when none is given."""

    def __init__(self, address: str | None = None, workers: int | None = None):
        from dask.distributed import Client, LocalCluster
        if address:
            self.client = Client(address)
            self._cluster = None
        else:
            self._cluster = LocalCluster(n_workers=workers or 2, threads_per_worker=1,
                                         processes=True, dashboard_address=None)
            self.client = Client(self._cluster)

    def map(self, fn, items):
        items = list(items)
        futs = self.client.map(fn, items, pure=False)
        return self.client.gather(futs)

    def as_completed(self, fn, items):
        from dask.distributed import as_completed
        items = list(items)
        futs = self.client.map(fn, items, pure=False)
        idx = {f.key: it for f, it in zip(futs, items)}
        for f in as_completed(futs):
            e = f.exception()
            yield idx[f.key], (e if e is not None else f.result())

    def close(self):
        self.client.close()
        if self._cluster is not None:
            self._cluster.close()


def get(kind: str | None = None):
    kind = kind or os.environ.get("EVAS_EXECUTOR", "local")
    if kind == "local":
        return LocalExecutor()
    if kind.startswith("dask"):
        _, _, addr = kind.partition(":")
        return DaskExecutor(addr or None)
    raise ValueError(f"EVAS_EXECUTOR: unknown executor {kind!r} (local, dask[:address])")
