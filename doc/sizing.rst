Sizing and run times
====================

Sign-off time
-------------

Wall time of the whole CI job, measured with ``time make test`` on this project's
development machine (8 cores visible to ``nproc``).

.. list-table::
   :header-rows: 1

   * - date
     - run
     - wall time
   * - 2026-12-20
     - ``make test``: unit tests, guard-ring check and ``signoff run signoff/folder.toml`` on four cells and one fault
     - 14.9 s
   * - 2026-12-20
     - ``signoff run signoff/folder.toml`` alone: five cells, the rout, step and 21 corner runs, one fault (commit d014a73)
     - 28.7 s
