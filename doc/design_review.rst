Second review of the plan
=========================

Cases from a second reading of the plan and the specification, with what was done about each.

Case 1: the stscl_dff4 area goal and one well per load
------------------------------------------------------

The case holds for the template as it stands. The goal bounds the area of ``stscl_dff4`` by half of four
``stscl_dff1`` cells. Both cells have the same height, so the widths decide. Every load sits in an NWell
island of its own, each island keeps 2.04 um from the side edges, and islands of different nets keep
1.80 um apart. A flip-flop bit has two latches with two loads each, and the loads are spread over the two load
strips, so ``stscl_dff1`` is at least ``2w + 1.80 + 4.08`` wide and ``stscl_dff4``, with eight islands per
strip, at least ``8w + 7 * 1.80 + 4.08``. For the island that our drawing code makes for the buffer's load
(``w`` = 2.25 um) the ratio is at least 34.68 / 41.52 = 0.84, and even with ``w`` = 0 it is 0.71, against a
bound of 0.5.

The numbers were worked out from the template and from the island width that ``isotail synth`` drew for
``stscl_buf``; no flip-flop has been drawn. Neither cell is built yet, so the goal stays on the pending list
(``isotail:goals:dff4_area_per_bit_ratio`` and ``plan:cell:stscl_dff4``). Before ``stscl_dff4`` is drawn its
load structure must need fewer separate wells than one per load, for instance loads of the internal nodes
sharing one VDD well, and its swing and area must be shown with that structure.
