"""Worker pools of deck runs"""

import concurrent.futures
import ctypes
import multiprocessing
import os
import signal

PR_SET_PDEATHSIG = 1

# Resolve prctl now, so a forked child calls it without loading anything
_prctl = ctypes.CDLL(None, use_errno=True).prctl

_stop = None


class Interrupted(KeyboardInterrupt):
    """A pool stopped by Ctrl-C. The message says what finished, in one line."""


class Skipped(Exception):
    """A queued task that a worker dropped because the pool is stopping."""


def count(jobs):
    """Workers for a jobs setting, where None means every core."""
    if jobs is None:
        return os.cpu_count() or 1
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise ValueError(f"jobs must be a whole number of at least 1, or None for every core, not {jobs!r}")
    return jobs


def die_with(parent):
    """Have the kernel kill this process once its parent ends, and exit now if the parent is gone.

    The kernel sends the signal when the thread that forked the process ends,
    so a child must be started from a thread that outlives it.
    """
    if _prctl(PR_SET_PDEATHSIG, int(signal.SIGKILL), 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def child_setup():
    """A preexec_fn that ties a subprocess to the process that starts it."""
    parent = os.getpid()
    return lambda: die_with(parent)


def _start_worker(parent, stop):
    global _stop
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, {signal.SIGINT})
    die_with(parent)
    _stop = stop


def _call(function, task):
    # A worker takes the next queued task as soon as its own one fails, before
    # the parent hears of the failure, so the failing worker raises the flag itself
    if _stop.is_set():
        raise Skipped()
    try:
        return function(task)
    except BaseException:
        _stop.set()
        raise


def _finished(future):
    return future.done() and not future.cancelled() and future.exception() is None


def _stop_pool(pool, stop, others):
    stop.set()
    live = [child for child in multiprocessing.active_children() if child not in others]
    for child in live:
        child.terminate()
    for child in live:
        child.join()

    # Join the pool's manager thread as well. A first shutdown without waiting
    # drops the pool's hold on it, and one still running at exit races the
    # interpreter's own clean-up, which then prints a traceback.
    pool.shutdown(wait=True, cancel_futures=True)


class Batch:
    """Tasks that a chain hands to the pool, with the words its progress and messages use."""

    def __init__(self, function, tasks, what="tasks", progress=None):
        self.function = function
        self.tasks = list(tasks)
        self.what = what
        self.progress = progress


def run(function, tasks, jobs=None, what="tasks", where=None, progress=None):
    """Results of function over tasks, in task order, from a pool of forked workers.

    The first task to raise stops the pool: queued tasks are cancelled, the
    workers are ended with their ngspice runs, and the task's own exception is
    raised. Ctrl-C does the same and raises Interrupted. progress, when given,
    is called with the finished and total counts after every task.
    """
    size = count(jobs)
    if not tasks:
        return []

    def chain():
        return (yield Batch(function, tasks, what, progress))

    return drive([chain()], min(size, len(tasks)), where)[0]


def _call_pair(pair):
    function, task = pair
    return function(task)


def together(chains):
    """Chain: several chains in step, each step's batches run as one, and their values in chain order.

    A chain that ends early drops out, and the others go on.
    """
    chains = list(chains)
    values = [None] * len(chains)
    sent = [None] * len(chains)
    live = list(range(len(chains)))
    while live:
        batches = {}
        for index in list(live):
            try:
                batches[index] = chains[index].send(sent[index])
            except StopIteration as end:
                values[index] = end.value
                live.remove(index)
        if not batches:
            break
        pairs = [(index, (batch.function, task)) for index, batch in batches.items() for task in batch.tasks]
        results = yield Batch(_call_pair, [pair for _, pair in pairs], "decks")
        for index in batches:
            sent[index] = [result for (owner, _), result in zip(pairs, results) if owner == index]
    return values


def inline(chain):
    """Run one chain's tasks in this process, one after another, and return its value."""
    sent = None
    while True:
        try:
            batch = chain.send(sent)
        except StopIteration as end:
            return end.value
        sent = [batch.function(task) for task in batch.tasks]


def drive(chains, jobs=None, where=None):
    """Run every chain to its end over one pool and return their values in chain order.

    A chain is a generator that yields a Batch whenever it needs tasks run and
    is sent back their results in task order. Every chain's tasks share the
    pool, so a chain's next batch is queued as soon as its last one is done,
    whatever the other chains are doing. A failed task, an error raised in a
    chain and Ctrl-C stop the pool as run does.
    """
    chains = list(chains)
    values = [None] * len(chains)
    size = count(jobs)
    context = multiprocessing.get_context("fork")
    stop = context.Event()
    others = set(multiprocessing.active_children())
    pool = None
    owner, batches, futures = {}, {}, []
    what = None

    def submit(index, batch):
        nonlocal pool
        if pool is None:
            pool = concurrent.futures.ProcessPoolExecutor(max_workers=size, mp_context=context,
                                                          initializer=_start_worker, initargs=(os.getpid(), stop))
        # Block Ctrl-C while the workers are forked, until each one ignores it
        previous = signal.pthread_sigmask(signal.SIG_BLOCK, {signal.SIGINT})
        try:
            batch_futures = [pool.submit(_call, batch.function, task) for task in batch.tasks]
        finally:
            signal.pthread_sigmask(signal.SIG_SETMASK, previous)
        for future in batch_futures:
            owner[future] = index
        futures.extend(batch_futures)
        batches[index] = (batch, batch_futures, [0])

    def advance(index, sent):
        nonlocal what
        while True:
            try:
                batch = chains[index].send(sent)
            except StopIteration as end:
                values[index] = end.value
                return
            if not isinstance(batch, Batch):
                raise TypeError(f"a chain yielded {type(batch).__name__}, not a Batch")
            what = batch.what if what in (None, batch.what) else "decks"
            if batch.tasks:
                submit(index, batch)
                return
            sent = []

    try:
        for index in range(len(chains)):
            advance(index, None)
        while batches:
            pending = [future for future in owner if not future.done()]
            if pending:
                concurrent.futures.wait(pending, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in [future for future in owner if future.done()]:
                index = owner.pop(future)
                error = future.exception()
                if isinstance(error, Skipped):
                    continue
                if error is not None:
                    raise error
                batch, batch_futures, done = batches[index]
                done[0] += 1
                if batch.progress:
                    batch.progress(done[0], len(batch_futures))
                if done[0] == len(batch_futures):
                    del batches[index]
                    advance(index, [item.result() for item in batch_futures])
        if pool is not None:
            pool.shutdown(wait=True)
    except KeyboardInterrupt:
        _close(chains)
        if pool is not None:
            _stop_pool(pool, stop, others)
        finished = sum(1 for future in futures if _finished(future))
        message = f"interrupted: {finished} of {len(futures)} {what or 'tasks'} finished"
        if where is not None:
            message += f" and are stored in {where}; a rerun resumes from them"
        raise Interrupted(message) from None
    except BaseException:
        _close(chains)
        if pool is not None:
            _stop_pool(pool, stop, others)
        raise
    return values


def _close(chains):
    """End every chain, so the locks that a chain holds across its batches are let go."""
    for chain in chains:
        # The error that stops the pool is the one to report, so one raised on closing is dropped
        try:
            chain.close()
        except Exception:
            pass
