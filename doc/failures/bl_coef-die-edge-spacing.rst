Code register: a Metal3 spacing error at the die's edge (fixed)
===============================================================

With a 120 um square die the flow routed bl_coef with one Metal3 spacing violation: a via of
the stock power ring sat 0.2 um from the pin p1 at the die's edge. The ring follows the core
area, and the stock power grid's TopMetal straps need a core over about 60 um wide, so on the
smaller die the ring came too close to the pins.

The die is now 130 um square (``flow/config.mk``), and the routed register has no violation
(``doc/logic.rst``, flow figures).
