Flow
====

``make`` builds every cell with one Magic process each: the layout script in
``layout/cells`` is run against the rule table and the drawing procedures, and
Magic writes the cell's ``.mag``, GDS and LEF into ``build/``. ``make lef``
copies the built LEFs into ``lef/``, where they are committed, and the rebuilt
check of the sign-off compares the two. ``make test`` runs pytest and then
``signoff run signoff/dualrail.toml`` as a whole.

``.ci/run`` checks that the tools are present, makes the Python virtual
environment under ``build/venv``, prints ``signoff/pending`` and then runs the
build, pytest and the sign-off. It prints the wall time of each stage as a line
``stage NAME: N s``.

Run times
---------

The times below come from two runs of commit 32cdca4 on a clean clone, on
2026-12-19, on this machine (8 cores). The first is the CI run
(``CI=true bash .ci/run`` with an empty HOME). The second repeated each stage
pinned to two cores with ``taskset -c 0,1``, as on the two-core machine that
the CI budget of 60 minutes assumes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - stage
     - CI run, 8 cores
     - two cores
     - command
   * - build
     - 1 s
     - 1.8 s
     - ``make -j all`` (three cells)
   * - pytest
     - 1 s
     - 0.8 s
     - ``python -m pytest tests`` (22 tests)
   * - signoff
     - 13 s
     - 15.6 s
     - ``signoff run signoff/dualrail.toml``

The whole CI run took 38 s. In the sign-off, abutment (11 s) and drc (9 s) took
the longest. The checks that have nothing built to judge yet (logic, liberty,
arcs, routed and the specification rows) stand open in ``signoff/pending``.
The lock check is not applicable in a clone that has no shared lock beside it.
