HASTE reference manual
======================

HASTE writes Liberty for SG13G2 cells at two fresh corners and at an end-of-life corner aged by bias temperature instability (BTI). Every table comes from ngspice runs of the kit's transistor netlists, through the project's own deck templates in ``decks/``.

.. toctree::

   method
   design_review
