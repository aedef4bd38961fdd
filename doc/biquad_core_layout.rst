.. ==============================================================================
.. biquad_core_layout.rst  Layout of the filter core
.. ==============================================================================

Layout of the filter core
=========================

1 Layout
--------

The filter core biquad_core is drawn in Magic by layout/biquad_core.tcl from
the PDK's device generators, and `make layout` writes
build/layout/biquad_core.gds and its .mag. The layout is flat above the
generated devices and holds both DVCCTAs, R1 to R3, the two parallel segments
of the lead resistor, the capacitor array of C1 and C2 and the hold switches
with their NOR gate and inverter.

.. image:: biquad_core_layout.png

The transistors stand in an upper row, with DVCCTA1 on the left, the hold
switches in the middle and DVCCTA2 on the right. The resistors and
capacitors stand in a lower row. Every net runs on one metal3 track in the
channel between the rows. The upper row reaches its tracks with metal2 from
source, drain and body and with metal4 from the gates. The lower row reaches
them with metal4, and the inner columns of the capacitor array cross its
upper dummy row in metal5. Pins are labelled on their tracks at the nearer side edge.
The output ocal has the top track of the channel to itself, next to the
drains that drive it, and the vss track runs directly below it (see 4.4).

The sizes are kept in one table at the head of the script, one line a
device, and the placement follows the generated cells' bounding boxes, so a
size change is a one-line edit. Each generated cell is named after its
parameters (for example sky130_fd_pr__nfet_01v8_w8p0_l0p5_nf2_topc1_botc0),
because the PDK's own cell names are a short hash of the parameter values
that two sizes can share. The drawing rules in the following table apply.

==========================  =====================================================
Rule                        Value
==========================  =====================================================
MOSFET fingers              at least 7 um on the 0.01 um grid, single below 14 um
Matched units               the schematic's units, each in its own cell
Resistor segments           at most 90 um, in series, joined in metal1
Lead resistor               two 10.92 um segments of res_high_po_5p73 in parallel
C1, C2                      8 units of 22.31 um each, one array (see 3)
Device spacing              1.4 um between bounding boxes
Dummy rows of the array     2.0 um from the inner units
Channel tracks              0.5 um metal3 on a 1.0 um pitch
==========================  =====================================================

The pins are placed as listed in the following table.

=======  ==========================================================================
Edge     Pins
=======  ==========================================================================
left     vss, bias1, ib1, fin, out_bp, out_br, ocal, x1, xs1, cal, done
right    vdd, vag, bias2, ib2, out_lp, x2, xs2
=======  ==========================================================================

2 Sign-off
----------

`signoff run signoff/biquad_core.toml` checks DRC, LVS and extraction with
capacitance only, and runs the row core_notch on the extracted core. The
bench bench/core_notch.sp feeds the core from fixed current sources at the
currents of code 24, the code at which the extracted core calibrates at tt
(bias1 and bias2 5.28 uA, ib1 9.09 uA, ib2 34.8 uA, each with 10 MOhm in
parallel), drives fin through 1 kOhm and loads the outputs with 5 kOhm to
mid-supply. The results of that run on commit db68199, extracted layout, are
listed in the following table.

===================  ===========================================  ============
Check                Result                                       Met
===================  ===========================================  ============
drc                  no violation, Magic full rules and KLayout   yes
lvs                  254 devices and 18 ports match               yes
pex                  8.41 pF of wiring capacitance                yes
core_notch (tt)      36.1 dB, at least 20 dB                      yes
fault r1_on_x1       caught by LVS                                yes
area                 273,054 um2 (1561 um by 175 um)
===================  ===========================================  ============

LVS counts the units of a device as one device, because netgen merges
parallel devices in both netlists; the layout draws 344 devices. The row is
held at tt only, as the specification's function_notch row is. The figures of the core at the other
corners come from the whole IP in signoff/biquad.toml and the crossing runs.
Before the split into units, the same run on commit c7b09ee gave 170 devices,
5.56 pF of wiring, 35.8 dB at code 18 and 151,171 um2 (934 um by 162 um).

3 Matching
----------

Every matched group is split into equal unit instances in its schematic
(instance vectors such as XMD3[1:0]), and the layout draws the same units in
one order along the row, with a dummy unit at each end. A mirror's diode is a
unit of its own group, so diode and outputs share one model bin. The groups
are listed in the following table, with D for a dummy and each letter a
device in the order of the list.

==================================  =============================  =================================
Group                               DVCCTA1 (units)                DVCCTA2 (units)
==================================  =============================  =================================
DDA tails (XMD1, XMD2)              D ABBA D, 6/8 um               D ABBA D, 8/1 um
Y pair (XMD3, XMD4)                 D ABBA D, 4/1 um               D ABBA D, 4/0.5 um
X pair (XMD5, XMD6)                 D ABBA D, 4/1 um               D ABBA D, 4/0.5 um
DDA load (XMD7, XMD8)               D ABBA D, 2/1 um               D ABBA D, 4/0.5 um
X and Z sources (XMXA1, XMXB1, C)   D ABCCBA D, 4/2 um             D ABBA D, 8/1 um
X and Z sinks with diode XMB6       D ABC DD CBA D, 2/2 um         D ABBA D ABBA D, 4/2 um
OTA tail mirror (XMO1, XMO2, ...)   D A B C A D A C B A D, 8/4 um  D ABBA D, 24/1 um
OTA pair (XMO4, XMO5)               D ABBA D, 23.36/0.5 um         D (ABBA)x8 D, 13/0.18 um
OTA2 tail replica (XMOR)            none                           D 16 units D, 13/0.18 um
Fold sources (XMOF1, XMOF2)         D ABBA D, 15.36/2 um           D ABBA D, 51.84/1 um
Fold mirror (XMO10, XMO11)          D ABBA D, 1/2 um               D ABBA D, 2/0.5 um
Output sources (XMOFX and copies)   14 units of 19.2/2 um          D ABCCBA D, 34.56/2 um
Output sinks (XMO13 and copies)     14 units of 2/0.5 um           D ABCCBA D, 6/0.25 um
R1, R2                              interleaved ABBA, dummies at the ends
C1, C2                              common centroid ABBAABBA, ring of dummies
==================================  =============================  =================================

OTA2's pair and its tail replica are two 104/0.18 um units a device in the
schematic. Below L = 0.26 um the script draws only single-finger devices, so
each unit is drawn as eight fingers of 13 um in cells of their own, 16 a
device, in the widest W bin like the schematic's units (design notes 1.49).

In DVCCTA1 the OTA tail group holds the diode XMO1 (four units), the half
tails XMO2 and XMO3 (two each) and the fixref leg XMO6 (one unit, at the
centre). Its output sources are XMOFX, XMOOP and XMOOCP (two units each) and
XMOOCALP (eight units for the ratio of 4), in the order
CAL FX CAL OP CAL OC CAL CAL OC CAL OP CAL FX CAL, and its output sinks are
XMO13, XMOON and XMOOCN (two each) and XMOOCALN (eight) in the same order.
Every group is symmetric about its centre, so each device has its centroid
there. The units of a mirror share their gate: each gate pad reaches its
neighbour's in metal1 and only the middle unit has a strap to the channel,
which keeps the channel's metal4 columns free for the lower row. The units of
a pair keep a strap each.

The output cascodes of OTA1 (XMOOPC, XMOOC) and of its ocal copy (XMOOCALPC,
XMOOCALC) stand next to DDA1's Y pair at the left end of the row, so the
tracks of c and ocal stay short (67 and 64 fF of wiring), and the longer
tracks fall on the low-impedance cascode sources.

R1 and R2 are split into two segments of 83.945 um each and drawn in one
generated cell of six segments, in the order dummy, R2, R1, R1, R2, dummy.
Every segment starts and ends at a contact head, so both resistors carry
four heads. The segments of R1 are joined straight across their far heads,
and those of R2 by a metal1 loop below the far heads of R1. The vag ends of
both resistors and the two dummies are joined in metal1 above the near heads
and reach the vag track with one strap. The dummies are shorted by metal1
over their bodies.

C1 and C2 are eight units each of 22.31 um by 22.31 um, which gives
3981.9 um2 against the 3981.6 um2 of the schematic. The units stand in
columns of two, in the order C1 C2 C2 C1 C1 C2 C2 C1, so both capacitors have
their centroid at the middle of the array. A dummy column at each end and a
dummy row above and below form a ring of 24 dummy units, 10 by 4 units in
all. The dummies have their plates shorted and are tied to vss. Every inner
column has its own straps for the top and bottom plate, which cross the upper
dummy row in metal5 and land above it in metal4. A via4 on a top plate would
cut its MIM contact, so the straps first step aside into the gap below the
dummy row. The dummy rows stand further off than the generator's own row
pitch, because the metal4 stubs of both rows reach into that gap. LVS merges
the units of each capacitor by area and drops the shorted dummies.

The following points of the matching plan are not drawn, and signoff/pending
lists them under core_layout.

- R3 stands at the right end of the lower row and not next to R1 and R2,
  because its node x2 must stay short (see 4.2). It has the width and
  orientation of R1 and R2.
- The lead resistor is res_high_po_5p73 in the schematic, so it cannot share
  the width of R1 and R2. It stands next to the capacitor array, where the
  node lead is short.
- The degeneration resistors of the DDA loads, the X and Z copies, the fold
  sources and the output copies stand one after another in the lower row and
  are not interleaved.
- The PMOS reference diodes XMO7 and the fixref leg XMO6 of DVCCTA2 are not
  units of the groups that they feed. They set only the common level of the
  standing currents.

At the first cut's sizes the fold mirror of DVCCTA2 left only 23 to 25 dB of
notch at code 18 when drawn ABBA, and it was kept apart. At the current sizes
(103.68/1 um, units of six 8.64 um fingers), in the layout before cal and
done were shielded, ABBA gave 31.9 dB against 32.9 dB drawn apart, for 3.1 %
more area, and ABBA is drawn.

4 Layout effects
----------------

Three effects of the drawing moved the notch in extraction. They were found
with the core_notch bench at tt while the layout was drawn. A fourth, the
coupling of ocal, was found with the extracted core in the whole filter.

4.1 Contact heads of resistor segments
   Every segment of res_high_po_0p69 adds two contact heads, about 0.5 kOhm,
   which the schematic does not hold. With segments of 8 um, R1 rose by about
   14 %, and f0 at code 18 fell to 1.79 MHz in the first extraction. Segments
   are now up to 90 um long, so R1 and R2 have two segments each, and R3 and
   each lead segment one.

4.2 Load on the X nodes
   The lead resistor cancels the delay of X2 and OTA2, and a few tens of fF
   on x2 or xs2 add to that delay and fill the notch (9 dB in the first
   extraction). The X stages stand at the outer ends of the upper row, R2 and
   R3 at the ends of the lower row and the pins at the nearer edge. The
   nodes c, a, b, x1, xs1, x2 and xs2 have tracks of their own with a free
   track on each side.

4.3 Finger width
   The models are binned in W at 7 um. A wide device drawn in fingers under
   7 um takes another bin than its schematic, so fingers stay at 7 um or
   wider. The generator also rounds a finger to 0.01 um, so the finger count
   is chosen to split W exactly on that grid (153.6 um in 20 fingers of
   7.68 um, not 21 of 7.315 um drawn as 7.32 um).

4.4 Coupling of ocal
   The output ocal drives the clocked latch outside the core. In the first
   cut, its track coupled 2.4 fF to lead, 1.6 fF to b and 0.6 fF to a, and
   the kick at each clock edge showed as spikes of about 15 nA on out_bp in
   the whole filter. The ocal track is now the top track of the channel, 2 um
   below the transistor row, so its metal2 straps are short, and the vss
   track lies between it and every other track. The remaining coupling to the
   nodes of the filter comes from straps that cross the ocal track, as
   listed in the following table (extracted core of commit c7b09ee, before
   the split into units, and not listed again since).

   ======================  ===========
   Net                     Coupling
   ======================  ===========
   c                       0.31 fF
   a                       0.24 fF
   xs1                     0.14 fF
   x1                      0.12 fF
   vag                     0.25 fF
   out_bp                  0.17 fF
   b, lead, x2, xs2        none
   vss                     54.4 fF
   all nets                101.4 fF
   ======================  ===========

   The rest is mostly to the internal nodes of the ocal output stage of
   DVCCTA1 (14.4 fF to ocalp_mid). The spikes on out_bp were not simulated
   again with this layout.
