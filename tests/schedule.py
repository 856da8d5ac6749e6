"""How the tests share the cores: the xdist scheduler tests/conftest.py hands to pytest-xdist.

A unit is a test module, or every test of one xdist_group (tests that read one long result, such as the
Liberty regeneration); a unit runs whole on one worker, so its module fixtures are made once.  Units go
out in the collection's order (conftest.pytest_collection_modifyitems: the order of spec R2, the
file order inside each step of it), one at a time: a worker gets its next unit when it starts
the last test of the one it holds (xdist runs a test once it knows the test after it), so no worker
keeps a unit queued that the other, idle, could run.  Nothing here changes what a test checks."""

import pytest
from xdist.scheduler.loadscope import LoadScopeScheduling

from units import unit_of


class UnitScheduling(LoadScopeScheduling):
    def _split_scope(self, nodeid: str) -> str:
        return unit_of(nodeid)

    def schedule(self) -> None:
        assert self.collection_is_completed
        if self.collection is not None:
            for node in self.nodes:
                self._reschedule(node)
            return
        if not self._check_nodes_have_same_collection():
            self.log("**Different tests collected, aborting run**")
            return
        self.collection = list(next(iter(self.registered_collections.values())))
        if not self.collection:
            return
        for nodeid in self.collection:  # the collection's order, kept (LoadScope sorts by size)
            self.workqueue.setdefault(self._split_scope(nodeid), {})[nodeid] = False
        for node in list(self.nodes)[len(self.workqueue):]:  # more workers than units
            self.assigned_work.pop(node)
            node.shutdown()
        for node in self.nodes:
            if not node.shutting_down:
                self._assign_work_unit(node)

    def _reschedule(self, node) -> None:
        if node.shutting_down:
            return
        if not self.workqueue:
            node.shutdown()
            return
        # the worker holds its running test and the next one: only once it runs the last of what it
        # holds does it need another unit
        if self._pending_of(self.assigned_work[node]) > 1:
            return
        self._assign_work_unit(node)


@pytest.hookimpl(optionalhook=True)  # pytest without xdist (-p no:xdist) runs the tests in one process
def pytest_xdist_make_scheduler(config, log):
    # --dist loadgroup makes xdist write each test's group into its node id; the units are ours
    if config.getvalue("dist") == "loadgroup":
        return UnitScheduling(config, log)
    return None
