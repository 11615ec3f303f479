Body nets
=========

Every logic cell has four supply ports in its CDL. VDD and VSS are the Metal1 rails, VNW is the bulk of every
PMOS and VSUB the bulk of every NMOS. A logic cell never joins VNW to VDD or VSUB to VSS. The tap slice TAP ties
the n-well through an ntap and the substrate through a ptap, each to a Metal3 strap that carries the net's pin.
TAP's VDD and VSS rails only pass through it.

How the views carry them
------------------------

=================  ======================================================  =========================================
view               INV_X1                                                  TAP
=================  ======================================================  =========================================
GDS labels         VNW as a text on NWell (31/0), VSUB on 40/25            VNW and VSUB on Metal3 (30/25, pin 30/2)
CDL                ``A Y VDD VSS VNW VSUB``, NMOS bulk VSUB, PMOS bulk VNW  ``VDD VSS VNW VSUB``, no device
LEF                pins A, Y, VDD, VSS; no VNW or VSUB pin (no metal)      pins VDD, VSS, VNW and VSUB on Metal3
=================  ======================================================  =========================================

Magic reads a text on NWell drawing (31/0) as a well label and a text on 40/25 as a substrate label (the kit's
``calma NWELL 31 0`` and ``SUBTXT 40 25`` input layers). A text on 31/25 is dropped, so the VNW label sits on the
drawing layer, as in the kit's own ntap1.

What signoff does with them
---------------------------

These runs were made on 2026-12-19 with ``signoff run signoff/laneslice.toml`` (signoff 1.6c) on the build of this
issue; the two that break the design were run in copies of the project.

* ``lvs`` treats INV_X1 as a tapless row cell. Its untied n-well and substrate take the names of the schematic's
  body ports, so the extracted PMOS body is VNW and the NMOS body VSUB, and INV_X1 matches with 2 devices and 6
  ports. The labels are not what makes the match: with both body labels removed from the GDS, lvs still passed.
* ``lvs`` does compare the bodies. In a copy of the project, the CDL with the NMOS bulk moved to VSS failed with
  "port VSS lacks 1 sg13_lv_nmos body; port VSUB also has 1 sg13_lv_nmos body", and the PMOS bulk moved to VDD
  failed the same way.
* ``pex`` (``signoff extract``) writes ``X0 Y A VSS VSUB sg13_lv_nmos`` and ``X1 Y A VDD VNW sg13_lv_pmos``, with
  the wiring's capacitance to VNW and VSUB as separate nets. Magic extracts no n-well to substrate junction, so the
  netlist holds no diode between VNW and VSUB.
* ``logic`` prints "run with the configured bias: INV_X1, TAP", so it will simulate with VNW at vdd and VSUB at 0.
  It cannot simulate INV_X1 yet, because there is no Verilog model.
* ``lvs`` does not judge a tap's ties in the tap's own cell (its note says the routed check compares each
  transistor's body). Until the routed block exists, ``tests/test_tap.py`` stands in: it traces the TAP's VNW strap
  down to an ntap in the NWell and its VSUB strap to a ptap under pSD, and shows that neither touches a rail.

Open for the block
------------------

The kit's technology LEF has no NWell or substrate layer, so INV_X1's LEF carries no VNW or VSUB pin, and a routed
database has no body terminal on a logic instance. How the body nets reach the routed database is settled with
the block, together with the Metal4 stripes over the TAP columns.
