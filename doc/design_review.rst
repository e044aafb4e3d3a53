Design review
=============

The plan was reviewed twice by reading, before any simulation. The table lists each case that
held, its severity, what was done, and the bench that covers it with its last figure. Figures are
from schematic simulations with the estimated wire loads, run by ``signoff sim`` on the sources
of this revision; corners are named as in the specification's corner table.

First review
------------

REVIEW_TABLE_1

Second review
-------------

REVIEW_TABLE_2
