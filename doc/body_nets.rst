Body nets
=========

Every logic cell has four supply ports in its CDL. VDD and VSS are the Metal1 rails, VNW is the bulk of every
PMOS and VSUB the bulk of every NMOS. A logic cell never joins VNW to VDD or VSUB to VSS. The tap slice TAP ties
the n-well through an ntap and the substrate through a ptap, each to a Metal3 and Metal4 strap that carries the
net's pin. TAP's VDD and VSS rails only pass through it. FILL, one site of rails and wells, carries the wells
across a gap.

How the views carry them
------------------------

=================  ========================================================  ==============================================
view               INV_X1                                                    TAP
=================  ========================================================  ==============================================
GDS labels         VNW as a text on NWell (31/0), VSUB on 40/25              VNW and VSUB on Metal3 (30/25, pin 30/2)
CDL                ``A Y VDD VSS VNW VSUB``, NMOS bulk VSUB, PMOS bulk VNW   ``VDD VSS VNW VSUB``, no device
LEF                pins A, Y, VDD, VSS, and VNW and VSUB without geometry     VDD and VSS on Metal1, VNW and VSUB on Metal4
=================  ========================================================  ==============================================

Magic reads a text on NWell drawing (31/0) as a well label and a text on 40/25 as a substrate label (the kit's
``calma NWELL 31 0`` and ``SUBTXT 40 25`` input layers). A text on 31/25 is dropped, so the VNW label sits on the
drawing layer, as in the kit's own ntap1.

What signoff does with them
---------------------------

These runs were made on 2026-12-19 with ``signoff run signoff/laneslice.toml`` (signoff 1.6c) on the build of that
day; the two that break the design were run in copies of the project.

* ``lvs`` treats INV_X1 as a tapless row cell. Its untied n-well and substrate take the names of the schematic's
  body ports, so the extracted PMOS body is VNW and the NMOS body VSUB, and INV_X1 matches with 2 devices and 6
  ports. The labels are not what makes the match: with both body labels removed from the GDS, lvs still passed.
* ``lvs`` does compare the bodies. In a copy of the project, the CDL with the NMOS bulk moved to VSS failed with
  "port VSS lacks 1 sg13_lv_nmos body; port VSUB also has 1 sg13_lv_nmos body", and the PMOS bulk moved to VDD
  failed the same way.
* ``pex`` (``signoff extract``) writes ``X0 Y A VSS VSUB sg13_lv_nmos`` and ``X1 Y A VDD VNW sg13_lv_pmos``, with
  the wiring's capacitance to VNW and VSUB as separate nets. Magic extracts no n-well to substrate junction, so the
  netlist holds no diode between VNW and VSUB.
* ``logic`` prints "run with the configured bias: INV_X1, NAND4, AOI22, OAI21", so it simulates with VNW at vdd
  and VSUB at 0.
* ``lvs`` does not judge a tap's ties in the tap's own cell (its note says the routed check compares each
  transistor's body). ``tests/test_tap.py`` traces the TAP's VNW strap down to an ntap in the NWell and its VSUB
  strap to a ptap under pSD, and shows that neither touches a rail. ``lvs`` does see a strap shorted to a rail:
  with the fault ``tap_shorted_to_vss`` (the ptap's Metal1 drawn down to the VSS rail) it failed TAP with "the
  ports VSS and VSUB are shorted (that net is the substrate's)" in the ``faults`` check of 2026-12-19, and the
  routed block with the same TAP failed the same way.

In the block
------------

The kit's technology LEF has no NWell or substrate layer, so Magic writes no pin for a logic cell's bodies.
``laneslice.lefbody`` adds VNW (USE POWER) and VSUB (USE GROUND) to each logic cell's LEF as pins without
geometry, which OpenROAD reads and signoff's ``lef`` check accepts (run of 2026-12-19). The flow connects them
to the nets VNW and VSUB with ``add_global_connection`` before every instance is marked dont_touch, because a
global connection passes over a dont_touch instance. The block's VNW and VSUB are special nets: a Metal4 stripe
over each strap of each TAP column joins the column's slices and ends in a pin of the block. signoff's ``routed``
check compares every transistor's body in the routed block, so no test of ours repeats it.

signoff's ``routed`` check builds the block's schematic from the cells' CDL and the routed database, and a well
pin that the LEF leaves out is put on the cell's own rail. In a run on 2026-12-19 with LEF carrying no body pins,
its lvs failed with every body on VDD or VSS in the schematic. With the body pins in the LEF, lvs on the routed
comparator matched 128 devices, so signoff serves the scheme and no 'tool:' row is needed.

Two more things were seen on the way. With VNW and VSUB routed as ordinary nets and the gaps filled with TAP
slices, the TAP straps of neighbouring rows met at other x than the tap columns and joined VNW to VSUB, and
signoff's lvs found VDD, VSS, VNW and VSUB shorted. The straps now stop half of M3.b short of each row edge, and
the gaps take FILL, which has no metal above the rails.
