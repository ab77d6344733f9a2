DFE loop floorplan
==================

The two halves of the loop are placed as mirror images on either side of a centre line. Each half has its summer
(input pair, load resistors and tail array) at the outer edge, the tap DAC's unit array beside it, and the DAC's
steering row next to the summer's pair, so that the summing pair runs as one short bus from the pair drains past
the steering switches to the slicers. The data slicer and its SR latch sit at the inner end of that bus, next to
the centre line, and the monitor slicer sits beyond the even data slicer on the even bus. Each latch drives the
tap DAC of the other half, whose steering row faces it across the centre line, and its own deserialiser
flip-flop.

::

   even summer | even unit array |  even steering row  ||  odd steering row  | odd unit array | odd summer
               |                 | mslicer  slicer  latch  ||  latch  slicer |                |

Every route is counted at 0.2 fF/um to ground (met1 and met2 with their neighbours). Where the two nets of a
summing pair run side by side they are also coupled to each other at 0.05 fF/um. Until the blocks are drawn, each
length below is a ``cw_`` capacitor in the named cell, so a net shared by several cells carries the sum of their
entries.

Summing pair and latch outputs
------------------------------

These nets set the loop time, and the layout must not exceed their lengths.

.. list-table::
   :header-rows: 1

   * - net
     - cell
     - route
     - length (um)
     - capacitance (fF)
   * - summing pair, each net
     - summer
     - pair drains to the load heads and the steering row
     - 25
     - 5
   * - summing pair, each net
     - tapdac
     - along the steering row
     - 30
     - 6
   * - summing pair, between the nets
     - tapdac
     - side by side along the steering row
     - 30
     - 1.5
   * - summing pair, each net
     - slicer
     - branch to the input pair's gates
     - 15
     - 3
   * - even summing pair, each net
     - rx_dq
     - from the data slicer to the monitor slicer
     - 10
     - 2
   * - even summing pair, each net
     - mslicer
     - branch to the signal pair's gates
     - 10
     - 2
   * - latch q and qb into the other half's DAC (sp, sn)
     - tapdac
     - 15 across the centre line, 30 along the steering row
     - 45
     - 9
   * - latch q to the deserialiser flip-flop
     - srlatch
     - to the retiming or first shift flip-flop
     - 25
     - 5
   * - latch qb, local
     - srlatch
     - to the cell edge
     - 5
     - 1
   * - slicer outputs to the latch (sb, rb)
     - slicer, srlatch
     - 10 to the latch and 2 across its gates
     - 12
     - 2.4

The odd summing net is 70 um long (14 fF a net and 1.5 fF between the pair), and the even net 90 um (18 fF a net)
because it also reaches the monitor slicer.

Nets inside the cells
---------------------

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - length (um)
     - capacitance (fF)
   * - summer
     - inp, inn over the pair gates
     - 10
     - 2
   * - summer
     - tail, tbias, pref, nbias
     - 30, 40, 5, 5
     - 6, 8, 1, 1
   * - tapdac
     - join0 to join4, join5 (steering pair sources)
     - 5, 10
     - 1, 2
   * - tapdac
     - half_a and half_b of bits 0 to 5 (unit array drains)
     - 5, 5, 5, 10, 20, 40
     - 1, 1, 1, 2, 4, 8
   * - tapdac
     - c0 to c5 (code bus), cb0 to cb5 (local)
     - 30, 5
     - 6, 1
   * - slicer
     - clk over the tail and reset gates
     - 5
     - 1
   * - slicer
     - regen_p, regen_n, foot_p, foot_n, tail, buf_p, buf_n
     - 3, 3, 2.5, 2.5, 4, 2, 2
     - 0.6, 0.6, 0.5, 0.5, 0.8, 0.4, 0.4
   * - mslicer
     - refp, refn over the reference pair gates
     - 10
     - 2
   * - mslicer
     - clk over both tails and the reset gates, tail strap of both pairs
     - 8, 8
     - 1.6, 1.6
   * - mslicer
     - regen_p, regen_n, foot_p, foot_n, buf_p, buf_n
     - 3, 3, 4, 4, 2, 2
     - 0.6, 0.6, 0.8, 0.8, 0.4, 0.4
   * - srlatch
     - mid_q, mid_qb
     - 1
     - 0.2

The tap DAC has no steering gates of its own: the latch outputs drive its steering pairs directly, so the 24
gate nets of the first DAC are gone and sp and sn are its only switched inputs.
