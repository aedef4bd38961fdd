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
generated devices and holds both DVCCTAs, R1 to R3, the lead resistor, C1,
C2 and the hold switches with their NOR gate and inverter.

.. image:: biquad_core_layout.png

The transistors stand in an upper row, with DVCCTA1 on the left, the hold
switches in the middle and DVCCTA2 on the right. The resistors and
capacitors stand in a lower row. Every net runs on one metal3 track in the
channel between the rows. The upper row reaches its tracks with metal2 from
source, drain and body and with metal4 from the gates. The lower row reaches
them with metal4. Pins are labelled on their tracks at the nearer side edge.

The sizes are kept in one table at the head of the script, one line a
device, and the placement follows the generated cells' bounding boxes, so a
size change is a one-line edit. The drawing rules in the following table
apply.

==========================  =====================================================
Rule                        Value
==========================  =====================================================
MOSFET fingers              W split into fingers of at least 7 um, single below
Resistor segments           at most 90 um, in series, joined in metal1
C1, C2                      3 x 3 units of 21.035 um each
Device spacing              1.4 um between bounding boxes
Channel tracks              0.5 um metal3 on a 1.0 um pitch
==========================  =====================================================

The pins are placed as listed in the following table.

=======  ==========================================================================
Edge     Pins
=======  ==========================================================================
left     vss, bias1, ib1, fin, out_bp, out_lp, out_br, ocal, x1, xs1, cal, done
right    vdd, vag, bias2, ib2, x2, xs2
=======  ==========================================================================

2 Sign-off
----------

`signoff run signoff/biquad_core.toml` checks DRC, LVS and extraction with
capacitance only, and runs the row core_notch on the extracted core. The
bench bench/core_notch.sp feeds the core from PTAT current sources at the
currents of code 18 (bias1 and bias2 5.28 uA, ib1 5.71 uA, ib2 34.3 uA at
27 C, each with 10 MOhm in parallel), drives fin through 1 kOhm and loads the
outputs with 5 kOhm to mid-supply. The currents are those of the schematic
top at tt. The run's results are listed in the following table. It took 46 s
wall time.

===================  ===========================================  ============
Check                Result                                       Met
===================  ===========================================  ============
drc                  no violation, Magic full rules and KLayout   yes
lvs                  layout matches the schematic                 yes
pex                  4.90 pF of wiring capacitance                yes
core_notch (tt)      33.7 dB, at least 20 dB                      yes
fault r1_on_x1       caught by LVS                                yes
area                 137,104 um2 (862 um by 159 um)
===================  ===========================================  ============

The row is held at tt only, as the specification's function_notch row is.
The other corners were run with `signoff sim signoff/biquad_core.toml
core_notch --corner NAME`, on the extracted core and with --schematic on the
schematic core. Their figures are listed in the following table. At
cold_rclow the schematic core also misses 20 dB at code 18, so that corner
is a limit of the fixed code and not of the layout.

============  ===================  ===================  ====================
Corner        Depth, extracted     Depth, schematic     f0, extracted
============  ===================  ===================  ====================
tt            33.7 dB              37.4 dB              1.917 MHz
slow          29.2 dB              29.9 dB              1.514 MHz
fast          31.7 dB              33.8 dB              2.371 MHz
hot_lowv      20.2 dB              24.9 dB              1.514 MHz
cold_rclow    10.7 dB              11.8 dB              2.200 MHz
============  ===================  ===================  ====================

The schematic core gives f0 = 2.007 MHz at tt and code 18. The extracted core
is 4.5 % lower, mostly because of 0.37 pF of fringe between each MIM top
plate and its bottom plate and of the contact heads of the resistor
segments. The calibration absorbs the shift with a higher code.

3 Matching
----------

The matched groups are drawn as units in one order along the row, with the
arrangements listed in the following table. A unit is half of its device
only where the half stays at 7 um or wider, so that the device keeps the
model bin of its schematic.

==================================  =============================  =============================
Group                               DVCCTA1                        DVCCTA2
==================================  =============================  =============================
Y pair (XMD3, XMD4)                 side by side, dummies          side by side, dummies
X pair (XMD5, XMD6)                 side by side, dummies          side by side, dummies
X and Z copies (XMXA, XMXB)         adjacent, with XMXC            interdigitated ABAB (stages 1, 4)
OTA tail mirror                     XMO2, XMO3 adjacent            XMO1, XMO2 ABBA
OTA pair (XMO4, XMO5)               side by side, dummies          ABBA, dummies
Fold mirror (XMOF1, XMOF2)          ABBA, dummies                  apart
R1, R2                              side by side, dummies at the ends
==================================  =============================  =============================

The following points of the matching plan are not drawn yet.

- R1 and R2 are two segments each, side by side, and not interleaved.
- C1 and C2 are two separate arrays of nine units, not one common-centroid
  array with a ring of dummies.
- R3 stands at the right end of the lower row and not next to R1 and R2,
  because its node x2 must stay short.
- The fold mirror of DVCCTA2 stays apart. Drawn ABBA or side by side between
  dummies, it left 23 to 25 dB of notch at code 18 after extraction.

4 Layout effects
----------------

Three effects of the drawing moved the notch in extraction. They were found
with the core_notch bench at tt while the layout was drawn.

4.1 Contact heads of resistor segments
   Every segment of res_high_po_0p69 adds two contact heads, about 0.5 kOhm,
   which the schematic does not hold. With segments of 8 um, R1 rose by about
   14 %, and f0 at code 18 fell to 1.79 MHz in the first extraction. Segments are now up to 90 um long, so R1 and R2
   have two segments each and R3 and the lead resistor one.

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
   wider.
