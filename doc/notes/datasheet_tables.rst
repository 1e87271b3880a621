Datasheet tables
================

1 Design
--------

``kohlinkclock/datasheet.py`` writes ``doc/datasheet_electrical.rst`` from the reports of a whole
sign-off run (``build/signoff/CONFIG/report.json`` and ``spec/values.csv``) and from
``signoff/pending``. ``make datasheet`` runs it with the commit and date of that run. Each row's
source is read from the bracket that ends its about text: model, transistors, or the settling run,
whose oscillator and dividers are behavioural. Transistor figures are labelled by the cells that the
row's bench lists, so a bench that lists the drawn kc_pump reads "schematic, kc_pump extracted". Its
tests are in ``tests/test_datasheet.py``.

2 Design failures met
---------------------

2.1 Rows of the settling run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows lock_typical, lock_every_corner and lock_pulse_ratio came into the locked limits with about
texts that end in the settling run's own words, such as "(settling run)". The generator knew only
"(model)" and "(transistors)" and their pairs, so ``make datasheet`` stopped on the first of them,
and the table stayed that of commit fc12372 until commit b0ff134. The settling run's bracket is now
a source of its own.

2.2 Extracted pump labelled schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff tags every value of a configuration of kind models "schematic" in ``values.csv``, also for
benches whose netlist holds the extracted kc_pump (257 values of the run of commit 763d9ef, and
``spec/settle/tt/cells.spice`` there holds the extracted pump). The generator took that tag as the
source, which would have labelled the lock and loop rows schematic. It now labels by the drawn cells
that the bench lists, unless the values say layout.
