"""How the tests share the cores (tests/schedule.py), on two stand-in workers: units (a module, or an
xdist group across modules) go out whole, in the collection's order, one at a time; a worker gets its
next unit only when it runs the last test it holds, so a long unit never waits queued behind a worker
that is busy while the other has nothing.  No kit needed."""

import schedule


class Config:
    def getvalue(self, name):
        return {"tx": ["popen", "popen"], "dist": "loadgroup"}[name]


class Worker:
    def __init__(self, name):
        self.name, self.sent, self.shutting_down = name, [], False
        self.gateway = type("Gateway", (), {"id": name})()

    def send_runtest_some(self, indices):
        self.sent.append(list(indices))

    def shutdown(self):
        self.shutting_down = True


COLLECTION = ["tests/test_a.py::t1", "tests/test_a.py::t2", "tests/test_a.py::t3",
              "tests/test_b.py::t1@regen", "tests/test_c.py::t1[x@y]", "tests/test_c.py::t2@regen",
              "tests/test_d.py::t1"]


def started():
    sched = schedule.UnitScheduling(Config())
    workers = [Worker("gw0"), Worker("gw1")]
    for w in workers:
        sched.add_node(w)
        sched.add_node_collection(w, COLLECTION)
    sched.schedule()
    return sched, workers


def test_unit_of_a_node_id():
    assert schedule.unit_of("tests/test_a.py::t1") == "tests/test_a.py"
    assert schedule.unit_of("tests/test_b.py::t1@regen") == "@regen"
    assert schedule.unit_of("tests/test_c.py::t1[x@y]") == "tests/test_c.py"  # '@' inside a parameter


def test_units_whole_in_order_one_at_a_time():
    sched, (w0, w1) = started()
    # the first unit to each worker, whole: test_a's three tests, and the group's two from two modules
    assert w0.sent == [[0, 1, 2]] and w1.sent == [[3, 5]]
    assert list(sched.workqueue) == ["tests/test_c.py", "tests/test_d.py"]
    sched.mark_test_complete(w0, 0)  # gw0 holds two more: it gets nothing yet
    assert w0.sent == [[0, 1, 2]]
    sched.mark_test_complete(w1, 3)  # gw1 runs its last test: the next unit, test_c's other test
    assert w1.sent == [[3, 5], [4]]
    sched.mark_test_complete(w0, 1)  # gw0 runs its last test: test_d
    assert w0.sent == [[0, 1, 2], [6]]
    assert not sched.workqueue and not (w0.shutting_down or w1.shutting_down)
    sched.mark_test_complete(w0, 2)  # nothing left to give: gw0 stops after test_d
    sched.mark_test_complete(w1, 5)
    assert w0.shutting_down and w1.shutting_down and w0.sent == [[0, 1, 2], [6]]


def test_more_workers_than_units_shuts_the_rest():
    sched = schedule.UnitScheduling(Config())
    workers = [Worker("gw0"), Worker("gw1")]
    for w in workers:
        sched.add_node(w)
        sched.add_node_collection(w, ["tests/test_a.py::t1"])
    sched.schedule()
    assert workers[0].sent == [[0]] and workers[1].shutting_down
