# ==============================================================================
# biquad_core.tcl  Filter core drawn from the kit's device generators
# ==============================================================================

# ------------------------------------------------------------------------------
# Devices and sizes
# ------------------------------------------------------------------------------
# One line a device: name, model, nets (d g s b, r+ r-, top bottom), then W and L
# in um for a MOSFET, the length for a resistor, W and L for a MIM capacitor.
set dvccta1 {
    XMD1       nfet_01v8         {tail1 bias vss vss}                   12      8
    XMD2       nfet_01v8         {tail2 bias vss vss}                   12      8
    XMD3       nfet_01v8_lvt     {drive y1 tail1 vss}                   8       1
    XMD4       nfet_01v8_lvt     {mirror y2 tail1 vss}                  8       1
    XMOOPC     pfet_01v8_lvt     {o pcasc op_mid vdd}                   28.8    0.5
    XMOOC      nfet_01v8         {o ncas_o on_mid vss}                  4.8     0.5
    XMOOCALPC  pfet_01v8_lvt     {ocal pcasc ocalp_mid vdd}             115.2   0.5
    XMOOCALC   nfet_01v8         {ocal ncas_o ocaln_mid vss}            19.2    0.5
    XMB1       nfet_01v8         {bias bias vss vss}                    8       1
    XMB2       nfet_01v8         {pbias bias vss vss}                   4       1
    XMB3       nfet_01v8         {pcasc bias vss vss}                   4       1
    XRB1       res_high_po_0p69  {pbias_src vdd}                        168.74  -
    XMB4       pfet_01v8_lvt     {pbias pbias pbias_src vdd}            16      2
    XRB2       res_high_po_0p69  {sink_src vdd}                         168.74  -
    XMB5       pfet_01v8_lvt     {nsink pbias sink_src vdd}             16      2
    XMB6       nfet_01v8         {nsink nsink nsink_src vss}            4       2
    XRB3       res_high_po_0p69  {vss nsink_src}                        168.74  -
    XRB4       res_high_po_0p69  {ncg_src vdd}                          168.74  -
    XMB7       pfet_01v8_lvt     {ncasc pbias ncg_src vdd}              16      2
    XMB8       nfet_01v8         {ncasc ncasc ncasc_src vss}            4       0.5
    XRB5       res_high_po_0p69  {vss ncasc_src}                        508.46  -
    XRB6       res_high_po_0p69  {pcasc_src vdd}                        340     -
    XMB9       pfet_01v8_lvt     {pcasc pcasc pcasc_src vdd}            4       0.5
    XMD5       nfet_01v8_lvt     {drive vag tail2 vss}                  8       1
    XMD6       nfet_01v8_lvt     {mirror xs tail2 vss}                  8       1
    XRD1       res_high_po_0p69  {load1_src vdd}                        168.74  -
    XMD7       pfet_01v8_lvt     {mirror mirror load1_src vdd}          4       1
    XRD2       res_high_po_0p69  {load2_src vdd}                        168.74  -
    XMD8       pfet_01v8_lvt     {drive mirror load2_src vdd}           4       1
    XRXA1      res_high_po_0p69  {xp_src vdd}                           84.37   -
    XMXA1      pfet_01v8_lvt     {xp_mid drive xp_src vdd}              8       2
    XMXA2      pfet_01v8_lvt     {x pcasc xp_mid vdd}                   12      0.5
    XMXA3      nfet_01v8         {x ncasc xn_mid vss}                   4       0.5
    XMXA4      nfet_01v8         {xn_mid nsink xn_src vss}              4       2
    XRXA2      res_high_po_0p69  {vss xn_src}                           168.74  -
    XRXB1      res_high_po_0p69  {zp_src vdd}                           84.37   -
    XMXB1      pfet_01v8_lvt     {zp_mid drive zp_src vdd}              8       2
    XMXB2      pfet_01v8_lvt     {z pcasc zp_mid vdd}                   12      0.5
    XMXB3      nfet_01v8         {z ncasc zn_mid vss}                   4       0.5
    XMXB4      nfet_01v8         {zn_mid nsink zn_src vss}              4       2
    XRXB2      res_high_po_0p69  {vss zn_src}                           168.74  -
    XRXC1      res_high_po_0p69  {zcp_src vdd}                          84.37   -
    XMXC1      pfet_01v8_lvt     {zcp_mid drive zcp_src vdd}            8       2
    XMXC2      pfet_01v8_lvt     {zc pcasc zcp_mid vdd}                 12      0.5
    XMXC3      nfet_01v8         {zc ncasc zcn_mid vss}                 4       0.5
    XMXC4      nfet_01v8         {zcn_mid nsink zcn_src vss}            4       2
    XRXC2      res_high_po_0p69  {vss zcn_src}                          168.74  -
    XMO1       nfet_01v8         {ibias ibias vss vss}                  32      4
    XMO2       nfet_01v8         {ota_s1 ibias vss vss}                 16      4
    XMO3       nfet_01v8         {ota_s2 ibias vss vss}                 16      4
    XRO1       res_generic_nd    {ota_s2 ota_s1}                        350     1
    XMO4       nfet_01v8_lvt     {fold1 z ota_s1 vss}                   46.72   0.5
    XMO5       nfet_01v8_lvt     {fold2 vag ota_s2 vss}                 46.72   0.5
    XMO6       nfet_01v8         {fixref ibias vss vss}                 8       4
    XRO2       res_high_po_0p69  {fixref_src vdd}                       105.605 -
    XMO7       pfet_01v8_lvt     {fixref fixref fixref_src vdd}         9.6     2
    XROF1      res_high_po_0p69  {fold1_src vdd}                        32.62   -
    XMOF1      pfet_01v8_lvt     {fold1 fixref fold1_src vdd}           30.72   2
    XMOF1C     pfet_01v8_lvt     {n1 pcasc fold1 vdd}                   23.04   0.5
    XROF2      res_high_po_0p69  {fold2_src vdd}                        32.62   -
    XMOF2      pfet_01v8_lvt     {fold2 fixref fold2_src vdd}           30.72   2
    XMOF2C     pfet_01v8_lvt     {fold pcasc fold2 vdd}                 23.04   0.5
    XMO10      nfet_01v8         {n1 n1 vss vss}                        2       2
    XMO11      nfet_01v8         {fold n1 vss vss}                      2       2
    XROFX      res_high_po_0p69  {fix_mid_src vdd}                      26.262  -
    XMOFX      pfet_01v8_lvt     {fix_mid fixref fix_mid_src vdd}       38.4    2
    XMOFXC     pfet_01v8_lvt     {fold pcasc fix_mid vdd}               28.8    0.5
    XMO13      nfet_01v8_lvt     {fold_d fold fold_src vss}             4       0.5
    XMO13C     nfet_01v8         {fold ncas_o fold_d vss}               4.8     0.5
    XMOFB      pfet_01v8_lvt     {ncas_o fixref vdd vdd}                4.8     2
    XMOFS      pfet_01v8_lvt     {vss fold ncas_o ncas_o}               4       0.5
    XRO13      res_high_po_0p69  {vss fold_src}                         30      -
    XROOP      res_high_po_0p69  {op_mid_src vdd}                       26.262  -
    XMOOP      pfet_01v8_lvt     {op_mid fixref op_mid_src vdd}         38.4    2
    XMOON      nfet_01v8_lvt     {on_mid fold on_src vss}               4       0.5
    XROON      res_high_po_0p69  {vss on_src}                           30      -
    XROOCP     res_high_po_0p69  {ocp_mid_src vdd}                      26.262  -
    XMOOCP     pfet_01v8_lvt     {ocp_mid fixref ocp_mid_src vdd}       38.4    2
    XMOOCPC    pfet_01v8_lvt     {oc pcasc ocp_mid vdd}                 28.8    0.5
    XMOOCC     nfet_01v8         {oc ncas_o ocn_mid vss}                4.8     0.5
    XMOOCN     nfet_01v8_lvt     {ocn_mid fold ocn_src vss}             4       0.5
    XROOCN     res_high_po_0p69  {vss ocn_src}                          30      -
    XROOCALP   res_high_po_0p69  {ocalp_mid_src vdd}                    6.355   -
    XMOOCALP   pfet_01v8_lvt     {ocalp_mid fixref ocalp_mid_src vdd}   153.6   2
    XMOOCALN   nfet_01v8_lvt     {ocaln_mid fold ocaln_src vss}         16      0.5
    XROOCALN   res_high_po_0p69  {vss ocaln_src}                        7.259  -
}

set dvccta2 {
    XMB1       nfet_01v8         {bias bias vss vss}                    8       1
    XMB2       nfet_01v8         {pbias bias vss vss}                   4       1
    XMB3       nfet_01v8         {pcasc bias vss vss}                   4       1
    XRB1       res_high_po_0p69  {pbias_src vdd}                        168.74  -
    XMB4       pfet_01v8_lvt     {pbias pbias pbias_src vdd}            16      2
    XRB2       res_high_po_0p69  {sink_src vdd}                         168.74  -
    XMB5       pfet_01v8_lvt     {nsink pbias sink_src vdd}             16      2
    XMB6       nfet_01v8         {nsink nsink nsink_src vss}            4       2
    XRB3       res_high_po_0p69  {vss nsink_src}                        168.74  -
    XRB4       res_high_po_0p69  {ncg_src vdd}                          168.74  -
    XMB7       pfet_01v8_lvt     {ncasc pbias ncg_src vdd}              16      2
    XMB8       nfet_01v8         {ncasc ncasc ncasc_src vss}            4       0.5
    XRB5       res_high_po_0p69  {vss ncasc_src}                        508.46  -
    XRB6       res_high_po_0p69  {pcasc_src vdd}                        340     -
    XMB9       pfet_01v8_lvt     {pcasc pcasc pcasc_src vdd}            4       0.5
    XMD1       nfet_01v8         {tail1 bias vss vss}                   16      1
    XMD2       nfet_01v8         {tail2 bias vss vss}                   16      1
    XMD3       nfet_01v8_lvt     {drive y1 tail1 vss}                   8       0.5
    XMD4       nfet_01v8_lvt     {mirror y2 tail1 vss}                  8       0.5
    XMD5       nfet_01v8_lvt     {drive vag tail2 vss}                  8       0.5
    XMD6       nfet_01v8_lvt     {mirror xs tail2 vss}                  8       0.5
    XRD1       res_high_po_0p69  {load1_src vdd}                        41.35   -
    XMD7       pfet_01v8_lvt     {mirror mirror load1_src vdd}          8       0.5
    XRD2       res_high_po_0p69  {load2_src vdd}                        41.35   -
    XMD8       pfet_01v8_lvt     {drive mirror load2_src vdd}           8       0.5
    XCD1       cap_mim_m3_1      {drive vdd}                            12      12
    XRXA1      res_high_po_0p69  {xp_src vdd}                           20.675  -
    XMXA1      pfet_01v8_lvt     {xp_mid drive xp_src vdd}              16      1
    XMXA2      pfet_01v8_lvt     {x pcasc xp_mid vdd}                   12      0.35
    XMXA3      nfet_01v8         {x ncasc xn_mid vss}                   4       0.15
    XMXA4      nfet_01v8         {xn_mid nsink xn_src vss}              16      2
    XRXA2      res_high_po_0p69  {vss xn_src}                           41.35   -
    XRXB1      res_high_po_0p69  {zp_src vdd}                           20.675  -
    XMXB1      pfet_01v8_lvt     {zp_mid drive zp_src vdd}              16      1
    XMXB2      pfet_01v8_lvt     {z pcasc zp_mid vdd}                   12      0.35
    XMXB3      nfet_01v8         {z ncasc zn_mid vss}                   4       0.15
    XMXB4      nfet_01v8         {zn_mid nsink zn_src vss}              16      2
    XRXB2      res_high_po_0p69  {vss zn_src}                           41.35   -
    XMO1       nfet_01v8         {ibd ibias vss vss}                    48      1
    XMOR       nfet_01v8_lvt     {ibias vag ibd vss}                    208     0.18
    XMO2       nfet_01v8         {ota_s ibias vss vss}                  48      1
    XMO4       nfet_01v8_lvt     {fold1 z ota_s vss}                    208     0.18
    XMO5       nfet_01v8_lvt     {fold2 vag ota_s vss}                  208     0.18
    XMO6       nfet_01v8         {fixref ibias vss vss}                 4.8     1
    XRO2       res_high_po_0p69  {fixref_src vdd}                       43.675  -
    XMO7       pfet_01v8_lvt     {fixref fixref fixref_src vdd}         23.04   2
    XROF1      res_high_po_0p69  {fold1_src vdd}                        4.544   -
    XMOF1      pfet_01v8_lvt     {fold1 fixref fold1_src vdd}           103.68  1
    XMOF1C     pfet_01v8_lvt     {n1 pcasc fold1 vdd}                   51.84   0.5
    XROF2      res_high_po_0p69  {fold2_src vdd}                        4.544   -
    XMOF2      pfet_01v8_lvt     {fold2 fixref fold2_src vdd}           103.68  1
    XMOF2C     pfet_01v8_lvt     {fold pcasc fold2 vdd}                 51.84   0.5
    XMO10      nfet_01v8         {n1 n1 vss vss}                        4       0.5
    XMO11      nfet_01v8         {fold n1 vss vss}                      4       0.5
    XROFX      res_high_po_0p69  {fix_mid_src vdd}                      14.374  -
    XMOFX      pfet_01v8_lvt     {fix_mid fixref fix_mid_src vdd}       69.12   2
    XMOFXC     pfet_01v8_lvt     {fold pcasc fix_mid vdd}               34.56   0.5
    XMO13      nfet_01v8         {fold_d fold fold_src vss}             12      0.25
    XMO13C     nfet_01v8         {fold ncas_o fold_d vss}               11.52   0.5
    XMOFB      pfet_01v8_lvt     {ncas_o fixref vdd vdd}                11.52   2
    XMOFS      pfet_01v8_lvt     {vss fold ncas_o ncas_o}               8       0.5
    XRO13      res_high_po_0p69  {vss fold_src}                         12      -
    XROOP      res_high_po_0p69  {op_mid_src vdd}                       14.374  -
    XMOOP      pfet_01v8_lvt     {op_mid fixref op_mid_src vdd}         69.12   2
    XMOOPC     pfet_01v8_lvt     {o pcasc op_mid vdd}                   34.56   0.5
    XMOOC      nfet_01v8         {o ncas_o on_mid vss}                  11.52   0.5
    XMOON      nfet_01v8         {on_mid fold on_src vss}               12      0.25
    XROON      res_high_po_0p69  {vss on_src}                           12      -
    XROOCP     res_high_po_0p69  {ocp_mid_src vdd}                      14.374  -
    XMOOCP     pfet_01v8_lvt     {ocp_mid fixref ocp_mid_src vdd}       69.12   2
    XMOOCPC    pfet_01v8_lvt     {oc pcasc ocp_mid vdd}                 34.56   0.5
    XMOOCC     nfet_01v8         {oc ncas_o ocn_mid vss}                11.52   0.5
    XMOOCN     nfet_01v8         {ocn_mid fold ocn_src vss}             12      0.25
    XROOCN     res_high_po_0p69  {vss ocn_src}                          12      -
}

set core {
    XR1        res_high_po_0p69  {c vag}                                167.89  -
    XR2        res_high_po_0p69  {x1 vag}                               167.89  -
    XR3        res_high_po_0p69  {x2 vag}                               68.53   -
    XRZ1       res_high_po_5p73  {lead vag}                             13.05   -
    XRZ2       res_high_po_5p73  {lead vag}                             13.05   -
    XC1        cap_mim_m3_1      {a vag}                                63.1    63.1
    XC2        cap_mim_m3_1      {b lead}                               63.1    63.1
    XHP1       pfet_01v8         {hold_p cal vdd vdd}                   1       0.15
    XHP2       pfet_01v8         {hold done hold_p vdd}                 1       0.15
    XHN1       nfet_01v8         {hold cal vss vss}                     0.5     0.15
    XHN2       nfet_01v8         {hold done vss vss}                    0.5     0.15
    XHIP       pfet_01v8         {hold_b hold vdd vdd}                  1       0.15
    XHIN       nfet_01v8         {hold_b hold vss vss}                  0.5     0.15
    XSAN       nfet_01v8_lvt     {a hold vag vss}                       1       0.15
    XSAP       pfet_01v8_lvt     {a hold_b vag vdd}                     1       0.35
    XSBN       nfet_01v8_lvt     {b hold vag vss}                       1       0.15
    XSBP       pfet_01v8_lvt     {b hold_b vag vdd}                     1       0.35
}

# ------------------------------------------------------------------------------
# Matched groups
# ------------------------------------------------------------------------------
# Units in their order along the row, D for a dummy. A device named k times
# is drawn as k equal units, as its schematic splits it, so each unit keeps
# the model bin of the schematic. Resistors are split into equal segments in
# one generated cell, and capacitors into columns of equal units inside a
# ring of dummy units.
set patterns {
    xd1   {D XMD1 XMD2 XMD2 XMD1 D}
    xd1   {D XMD3 XMD4 XMD4 XMD3 D}
    xd1   {D XMD5 XMD6 XMD6 XMD5 D}
    xd1   {D XMD7 XMD8 XMD8 XMD7 D}
    xd1   {D XMXA1 XMXB1 XMXC1 XMXC1 XMXB1 XMXA1 D}
    xd1   {D XMXA4 XMXB4 XMXC4 XMB6 XMB6 XMXC4 XMXB4 XMXA4 D}
    xd1   {D XMO1 XMO2 XMO3 XMO1 XMO6 XMO1 XMO3 XMO2 XMO1 D}
    xd1   {D XMO4 XMO5 XMO5 XMO4 D}
    xd1   {D XMOF1 XMOF2 XMOF2 XMOF1 D}
    xd1   {D XMO10 XMO11 XMO11 XMO10 D}
    xd1   {D XMOOCALP XMOFX XMOOCALP XMOOP XMOOCALP XMOOCP XMOOCALP
           XMOOCALP XMOOCP XMOOCALP XMOOP XMOOCALP XMOFX XMOOCALP D}
    xd1   {D XMOOCALN XMO13 XMOOCALN XMOON XMOOCALN XMOOCN XMOOCALN
           XMOOCALN XMOOCN XMOOCALN XMOON XMOOCALN XMO13 XMOOCALN D}
    xd2   {D XMD1 XMD2 XMD2 XMD1 D}
    xd2   {D XMD3 XMD4 XMD4 XMD3 D}
    xd2   {D XMD5 XMD6 XMD6 XMD5 D}
    xd2   {D XMD7 XMD8 XMD8 XMD7 D}
    xd2   {D XMXA1 XMXB1 XMXB1 XMXA1 D}
    xd2   {D XMXA4 XMXB4 XMXB4 XMXA4 XMB6 XMXA4 XMXB4 XMXB4 XMXA4 D}
    xd2   {D XMO1 XMO2 XMO2 XMO1 D}
    xd2   {D XMOR XMOR XMOR XMOR XMOR XMOR XMOR XMOR
           XMOR XMOR XMOR XMOR XMOR XMOR XMOR XMOR D}
    xd2   {D XMO4 XMO5 XMO5 XMO4 XMO4 XMO5 XMO5 XMO4 XMO4 XMO5 XMO5 XMO4
           XMO4 XMO5 XMO5 XMO4 XMO4 XMO5 XMO5 XMO4 XMO4 XMO5 XMO5 XMO4
           XMO4 XMO5 XMO5 XMO4 XMO4 XMO5 XMO5 XMO4 D}
    xd2   {D XMOF1 XMOF2 XMOF2 XMOF1 D}
    xd2   {D XMO10 XMO11 XMO11 XMO10 D}
    xd2   {D XMOOP XMOFX XMOOCP XMOOCP XMOFX XMOOP D}
    xd2   {D XMO13 XMOON XMOOCN XMOOCN XMOON XMO13 D}
    core  {D XR2 XR1 XR1 XR2 D}
    core  {XC1 XC2 XC2 XC1 XC1 XC2 XC2 XC1}
}

# Subcircuit ports of each DVCCTA, as biquad_core connects them
set ports(xd1) {vdd vdd vss vss vag vag bias bias1 ibias ib1 y1 c y2 fin
                x x1 xs xs1 z a o c zc out_br oc out_bp ocal ocal}
set ports(xd2) {vdd vdd vss vss vag vag bias bias2 ibias ib2 y1 a y2 vag
                x x2 xs xs2 z b o a oc out_lp}

# Nodes that the X buffers sense get tracks of their own with a free track
# on each side, because a few tens of fF from a neighbour fill the notch.
set quiet {c a b x1 xs1 x2 xs2}

# The output ocal drives a clocked latch outside the core, and cal and done
# pick up the clock edges of the mux and latch gates that they drive. Their
# kicks reach the outputs through any coupling, so they take the top tracks
# of the channel in this order, far from the quiet tracks, with the supply
# tracks as shields between them and the rest.
set shielded {ocal vss cal done vdd}

set pins {vdd vss vag bias1 bias2 ib1 ib2 fin out_bp out_lp out_br ocal
          x1 xs1 x2 xs2 cal done}

# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------
# Each resistor segment adds two contact heads (about 0.5 kOhm at 0.69 um),
# which the schematic does not hold, so segments are as long as the row allows.
# Fingers of a wide device stay at 7 um or more, inside the widest bin of the
# kit's models, so the device keeps the model parameters of its schematic.
# Below L = 0.26 um the generator puts the gate contacts of a multi-finger
# device on both sides, which these straps can't wire, so the short devices
# of a pattern are split into single-finger units under 14 um.
# The dummy rows of a capacitor array stand 2 um off its columns, because the
# generator's metal4 stubs reach 0.6 um past every row end.
set finger_min    7.0
set segment_max  90.0
set cap_rows      2
set ring_gap      2.0
set device_gap    1.4
set track_pitch   1.0
set track_width   0.5
set pin_margin    3.0

set build build/layout
file mkdir $build

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------
# Magic's internal grid is 5 nm under the kit's magscale 1 2.
proc grid {um} {
    return [expr {int(round($um * 200.0))}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc paint_at {layer x y width height} {
    set left [expr {$x - $width / 2}]
    set bottom [expr {$y - $height / 2}]
    paint_rect $layer $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]
}

# Vias are painted after their metals, so the pads never cut a contact.
proc via1_pad {x y} {
    paint_at metal1 $x $y 52 64
    paint_at metal2 $x $y 52 64
    paint_at via1 $x $y 52 52
}

proc via4_pad {x y} {
    paint_at metal4 $x $y 236 236
    paint_at metal5 $x $y 320 320
    paint_at via4 $x $y 236 236
}

proc body_pad {x y} {
    paint_at metal1 $x $y 64 64
    paint_at metal2 $x $y 52 64
    paint_at mcon $x $y 34 34
    paint_at via1 $x $y 52 52
}

proc stack_pad {x y} {
    paint_at metal1 $x $y 52 64
    paint_at metal2 $x $y 74 74
    paint_at metal3 $x $y 100 100
    paint_at metal4 $x $y 80 80
    paint_at via1 $x $y 52 52
    paint_at via2 $x $y 56 56
    paint_at via3 $x $y 64 64
}

# ------------------------------------------------------------------------------
# Generated cells
# ------------------------------------------------------------------------------
proc read_cell {path} {
    set geometry [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer ne "checkpaint" &&
            [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend geometry $layer [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $geometry
}

proc bounds {rects} {
    set x1 1e12; set y1 1e12; set x2 -1e12; set y2 -1e12
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc center {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Each device is generated in its own spot, because Magic refuses a second
# copy of one cell on top of the first.
proc generate {name model parameters} {
    global build cells
    set spot [expr {[incr ::generated] * 40000}]
    box $spot 2000000 $spot 2000000

    # The kit names a generated cell by a 30-bit hash of its parameter
    # values, and two sizes can share it (16/0.5 um in two fingers and
    # 4/0.5 um in one do). Magic then draws the second device into the first
    # one's cell. Cells are renamed after their parameters instead, and a
    # size seen before reuses its cell.
    set def sky130_fd_pr__${model}
    dict for {key value} $parameters { append def _$key[string map {. p} $value] }
    if {[cellname list exists $def] ne "0"} {
        getcell $def
        identify $name
    } else {
        magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
        select cell $name
        cellname rename [lindex [instance list celldef] 0] $def
    }
    select cell $name
    if {[lindex [instance list celldef] 0] ne $def} {
        error "$name: generated cell is not $def"
    }

    if {![info exists cells($def)]} {
        cellname filepath $def $build
        writeall force $def
        set cells($def) [read_cell $build/$def.mag]
    }
    set geometry $cells($def)
    set all {}
    dict for {layer rects} $geometry { lappend all {*}$rects }
    set local [bounds $all]
    lassign [box values] bx1 by1 bx2 by2
    if {$bx2 - $bx1 != [lindex $local 2] - [lindex $local 0] ||
        $by2 - $by1 != [lindex $local 3] - [lindex $local 1]} {
        error "$name: bounding box of $def not understood"
    }
    return [list $geometry $local]
}

# ------------------------------------------------------------------------------
# Terminals and local wiring
# ------------------------------------------------------------------------------
# Every terminal becomes a strap that runs straight to its net's track in the
# channel: metal2 from the upper row, metal4 from gates, capacitors and the
# lower row. Returns the straps and the wiring as {net layer x y width} and
# {kind args}, in the cell's own coordinates.

proc mos_terminals {geometry local nets} {
    lassign $nets drain gate source body
    lassign $local lx1 ly1 lx2 ly2
    set straps {}
    set wiring {}

    # Source and drain stripes, pads on two levels below the cell
    set stripes {}
    foreach layer {ndiffc pdiffc} {
        if {[dict exists $geometry $layer]} { set stripes [dict get $geometry $layer] }
    }
    set stripes [lsort -integer -index 0 $stripes]
    set k 0
    foreach r $stripes {
        lassign $r x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        set y [expr {$ly1 - 60 - 100 * ($k % 2)}]
        lappend wiring [list rect metal1 [expr {$x1 - 6}] $y [expr {$x2 + 6}] $y1]
        lappend wiring [list via1 $x $y]
        lappend straps [list [expr {$k % 2 ? $drain : $source}] m2 $x $y 40]
        incr k
    }

    # Gate fingers joined above the cell
    set pads [dict get $geometry polycont]
    lassign [bounds $pads] gx1 gy1 gx2 gy2
    set gx1 [expr {$gx1 - 12}]; set gx2 [expr {$gx2 + 12}]
    set gy1 [expr {$gy1 - 6}];  set gy2 [expr {$gy2 + 6}]
    set x [expr {($gx1 + $gx2) / 2}]
    set y [expr {$ly2 + 60}]
    lappend wiring [list rect metal1 $gx1 $gy1 $gx2 $gy2]
    lappend wiring [list rect metal1 [expr {$x - 26}] $gy1 [expr {$x + 26}] $y]
    lappend wiring [list stack $x $y]
    lappend straps [list $gate m4 $x $y 80]

    # Guard ring, tapped at its lower left corner
    set ring {}
    foreach layer {psubdiffcont nsubdiffcont} {
        if {[dict exists $geometry $layer]} { set ring [dict get $geometry $layer] }
    }
    set side [lindex [lsort -integer -index 0 $ring] 0]
    set foot [lindex [lsort -integer -index 1 $ring] 0]
    set x [lindex [center $side] 0]
    set y [lindex [center $foot] 1]
    lappend wiring [list body $x $y]
    lappend straps [list $body m2 $x $y 40]
    return [list $straps $wiring]
}

proc mos_gate_pad {geometry local} {
    lassign [bounds [dict get $geometry polycont]] gx1 gy1 gx2 gy2
    return [list [expr {($gx1 + $gx2) / 2}] [expr {[lindex $local 3] + 60}]]
}

# Contact heads of a poly or an n-diffusion resistor
proc res_heads {geometry} {
    foreach layer {xpolycontact ndiffc} {
        if {[dict exists $geometry $layer]} { return [dict get $geometry $layer] }
    }
    error "resistor cell without contact heads"
}

# An odd count ends on the far side, and that strap steps aside in metal4 to
# clear the pad of the near end.
proc res_terminals {geometry nets facing} {
    set heads {}
    foreach r [res_heads $geometry] {
        lappend heads [list {*}[center $r] {*}$r]
    }
    set columns [lsort -integer -unique [lmap h $heads {lindex $h 0}]]
    set count [llength $columns]
    set straps {}
    set wiring {}
    for {set k 0} {$k < $count} {incr k} {
        set ends [lsort -integer -index 1 [lsearch -all -inline -index 0 $heads [lindex $columns $k]]]
        if {$facing eq "down"} {
            set near($k) [lindex $ends 0]; set far($k) [lindex $ends end]
        } else {
            set near($k) [lindex $ends end]; set far($k) [lindex $ends 0]
        }
    }

    # Segments in series, joined on alternate ends
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 ? "near" : "far"}]
        lassign [set ${end}($k)] xa ya
        lassign [set ${end}([expr {$k + 1}])] xb yb
        lappend wiring [list rect metal1 $xa [expr {$ya - 40}] $xb [expr {$ya + 40}]]
    }

    lassign $nets first last
    lassign $near(0) x y
    lappend straps {*}[res_strap wiring $first $x $y $facing]
    set k [expr {$count - 1}]
    if {$count % 2} {
        lassign $far($k) x y
        lappend wiring [list stack $x $y]
        lappend wiring [list rect metal4 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 340}] [expr {$y + 40}]]
        lappend straps [list $last m4 [expr {$x + 300}] $y 80]
    } else {
        lassign $near($k) x y
        lappend straps {*}[res_strap wiring $last $x $y $facing]
    }
    return [list $straps $wiring]
}

proc res_strap {wiring_name net x y facing} {
    upvar $wiring_name wiring
    if {$facing eq "down"} {
        lappend wiring [list via1 $x $y]
        return [list [list $net m2 $x $y 40]]
    }
    lappend wiring [list stack $x $y]
    return [list [list $net m4 $x $y 80]]
}

# The generator joins the units of one column only, so every column gets
# its own pair of straps.
proc cap_terminals {geometry nets facing} {
    lassign $nets top bottom
    set straps {}
    foreach layer {mimcapcontact via3} net [list $top $bottom] inset {40 20} {
        set rects [dict get $geometry $layer]
        foreach x [lsort -integer -unique [lmap r $rects {lindex [center $r] 0}]] {
            set column [lsort -integer -index 1 [lmap r $rects {
                if {[lindex [center $r] 0] != $x} continue
                set r
            }]]
            if {$facing eq "down"} {
                set y [expr {[lindex $column 0 1] + $inset}]
            } else {
                set y [expr {[lindex $column end 3] - $inset}]
            }
            lappend straps [list $net m4 $x $y 104]
        }
    }
    return [list $straps {}]
}

# Segments of an interleaved group start and end on the near side. Adjacent
# segments of one resistor are joined straight across their far heads, and
# others by a metal1 loop below the far heads, one level for each such join.
# Dummies are shorted by metal1 over the body and tied to the common end.
proc res_array_terminals {geometry pattern netmap facing} {
    if {$facing ne "up"} { error "interleaved resistors face up only" }
    set heads {}
    foreach r [dict get $geometry xpolycontact] {
        lappend heads [list {*}[center $r] {*}$r]
    }
    set columns [lsort -integer -unique [lmap h $heads {lindex $h 0}]]
    if {[llength $columns] != [llength $pattern]} { error "segments do not match [join $pattern]" }
    for {set k 0} {$k < [llength $columns]} {incr k} {
        set ends [lsort -integer -index 1 [lsearch -all -inline -index 0 $heads [lindex $columns $k]]]
        set near($k) [lindex $ends end]
        set far($k) [lindex $ends 0]
        set xcolumn($k) [lindex $columns $k]
    }
    set bottom [lindex $far(0) 3]

    set straps {}
    set wiring {}
    set joins {}
    set common [lindex [dict get $netmap [lindex [lsearch -all -inline -not $pattern D] 0]] end]
    set tied [lsearch -all $pattern D]
    foreach k $tied {
        lassign $far($k) x yf
        lassign $near($k) x yn
        lappend wiring [list rect metal1 [expr {$x - 30}] $yf [expr {$x + 30}] $yn]
    }
    dict for {token nets} $netmap {
        set ks [lsearch -all $pattern $token]
        if {[llength $ks] != 2} { error "$token needs exactly two segments" }
        lassign $ks ka kb
        lappend straps {*}[res_strap wiring [lindex $nets 0] {*}[lrange $near($ka) 0 1] up]
        if {[lindex $nets end] eq $common} {
            lappend tied $kb
        } else {
            lappend straps {*}[res_strap wiring [lindex $nets end] {*}[lrange $near($kb) 0 1] up]
        }
        lappend joins [list [expr {$kb - $ka}] $ka $kb]
    }

    # Ends on the common net and dummies joined above the near heads
    set tied [lsort -integer $tied]
    set top [expr {[lindex $near(0) 5] + 70}]
    lappend wiring [list rect metal1 [expr {$xcolumn([lindex $tied 0]) - 30}] $top \
                                     [expr {$xcolumn([lindex $tied end]) + 30}] [expr {$top + 60}]]
    foreach k $tied {
        lassign $near($k) x y
        lappend wiring [list rect metal1 [expr {$x - 30}] $y [expr {$x + 30}] [expr {$top + 60}]]
    }
    set k [lindex $tied [expr {[llength $tied] / 2}]]
    lappend straps {*}[res_strap wiring $common {*}[lrange $near($k) 0 1] up]

    set level 0
    foreach join [lsort -integer -index 0 $joins] {
        lassign $join span ka kb
        lassign $far($ka) xa ya
        lassign $far($kb) xb yb
        if {$span == 1} {
            lappend wiring [list rect metal1 $xa [expr {$ya - 40}] $xb [expr {$ya + 40}]]
            continue
        }
        set top [expr {$bottom - 70 - 130 * $level}]
        incr level
        lappend wiring [list rect metal1 [expr {$xa - 30}] [expr {$top - 60}] [expr {$xb + 30}] $top]
        lappend wiring [list rect metal1 [expr {$xa - 30}] [expr {$top - 60}] [expr {$xa + 30}] $ya]
        lappend wiring [list rect metal1 [expr {$xb - 30}] [expr {$top - 60}] [expr {$xb + 30}] $yb]
    }
    return [list $straps $wiring]
}

# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Columns of equal units in the order of the pattern, a dummy column at each
# end and a dummy row above and below, drawn as three generated cells. Every
# dummy has its plates shorted in metal4 and is tied to vss. The straps of
# the inner columns cross the upper dummy row in metal5. Returns the bounding
# box, the straps, the wiring and the member cells with their offsets.
proc cap_array {name model side pattern netmap} {
    global cap_rows ring_gap
    set count [expr {[llength $pattern] + 2}]
    set parts [dict create \
        $name         [list w $side l $side nx $count ny $cap_rows] \
        ${name}_upper [list w $side l $side nx $count ny 1] \
        ${name}_lower [list w $side l $side nx $count ny 1]]
    set gap [grid $ring_gap]

    # Rows stacked by their metal3 edges
    set members {}
    set all {}
    set units {}
    set ty 0
    foreach part [list $name ${name}_upper ${name}_lower] {
        lassign [generate $part $model [dict get $parts $part]] geometry local
        lassign [bounds [dict get $geometry metal3]] mx1 my1 mx2 my2
        if {$part eq $name} {
            set inner_bottom $my1
            set inner_top $my2
            set ty 0
        } elseif {$part eq "${name}_upper"} {
            set ty [expr {$inner_top + $gap - $my1}]
        } else {
            set ty [expr {$inner_bottom - $gap - $my2}]
        }
        lappend members [list $part 0 $ty {*}[lrange $local 0 1]]
        lassign $local lx1 ly1 lx2 ly2
        lappend all [list $lx1 [expr {$ly1 + $ty}] $lx2 [expr {$ly2 + $ty}]]

        # Units as {contact via3}, by column from the left, then by row upwards
        set contacts [lmap r [dict get $geometry mimcapcontact] {
            lassign $r x1 y1 x2 y2
            list $x1 [expr {$y1 + $ty}] $x2 [expr {$y2 + $ty}]
        }]
        set vias [lmap r [dict get $geometry via3] {
            lassign $r x1 y1 x2 y2
            list $x1 [expr {$y1 + $ty}] $x2 [expr {$y2 + $ty}]
        }]
        set xs [lsort -integer -unique [lmap r $contacts {lindex $r 0}]]
        set list {}
        foreach x $xs {
            set column {}
            foreach c [lsort -integer -index 1 [lsearch -all -inline -index 0 $contacts $x]] {
                set beside [lmap v $vias {
                    if {[lindex $v 0] < [lindex $c 2] || [lindex $v 1] > [lindex $c 3] ||
                        [lindex $v 3] < [lindex $c 1]} continue
                    set v
                }]
                lappend column [list $c [lindex [lsort -integer -index 0 $beside] 0]]
            }
            lappend list $column
        }
        dict set units $part $list
    }
    set local [bounds $all]

    # Dummy plates shorted and chained along the ring rows
    set wiring {}
    foreach part [list ${name}_upper ${name}_lower] {
        set row [dict get $units $part]
        for {set k 0} {$k < $count} {incr k} {
            lassign [lindex $row $k 0] contact via
            lassign $contact cx1 cy1 cx2 cy2
            lassign $via vx1 vy1 vx2 vy2
            set y [expr {($cy1 + $cy2) / 2}]
            set reach [expr {$vx2 + 20}]
            if {$k < $count - 1} { set reach [expr {[lindex [lindex $row [expr {$k + 1}] 0 0] 0] + 20}] }
            lappend wiring [list rect metal4 [expr {$cx2 - 20}] [expr {$y - 60}] $reach [expr {$y + 60}]]
        }
    }
    set inner [dict get $units $name]
    foreach k [list 0 [expr {$count - 1}]] {
        set column [lindex $inner $k]
        lassign [lindex $column end] contact via
        lassign $contact cx1 cy1 cx2 cy2
        lassign $via vx1 vy1 vx2 vy2
        set y [expr {($cy1 + $cy2) / 2}]
        lappend wiring [list rect metal4 [expr {$cx2 - 20}] [expr {$y - 60}] [expr {$vx2 + 20}] [expr {$y + 60}]]

        # Dummy column joined to both dummy rows across the gap
        set x [expr {($cx1 + $cx2) / 2}]
        set upper [lindex [dict get $units ${name}_upper] $k 0 0]
        set lower [lindex [dict get $units ${name}_lower] $k 0 0]
        set first [lindex $column 0 0]
        lappend wiring [list rect metal4 [expr {$x - 52}] [expr {$cy2 - 20}] [expr {$x + 52}] [expr {[lindex $upper 1] + 20}]]
        lappend wiring [list rect metal4 [expr {$x - 52}] [expr {[lindex $lower 3] - 20}] [expr {$x + 52}] [expr {[lindex $first 1] + 20}]]
    }

    # Ring to vss from both upper corners
    set straps {}
    foreach k [list 0 [expr {$count - 1}]] {
        lassign [lindex [dict get $units ${name}_upper] $k 0 0] cx1 cy1 cx2 cy2
        lappend straps [list vss m4 [expr {($cx1 + $cx2) / 2}] [expr {$cy2 - 40}] 80]
    }

    # Inner columns over the upper dummy row in metal5. A via4 on a top plate
    # would cut its MIM contact, so each column steps aside from the stubs of
    # its top unit into the gap below the dummy row before it rises.
    set rise [expr {$inner_top + $gap / 2}]
    set landing [expr {[lindex [dict get $units ${name}_upper] 0 0 0 3] + 420}]
    for {set k 1} {$k < $count - 1} {incr k} {
        lassign [lindex $inner $k end] contact via
        set nets [dict get $netmap [lindex $pattern [expr {$k - 1}]]]
        foreach stub [list [expr {([lindex $contact 0] + [lindex $contact 2]) / 2}] \
                           [expr {([lindex $via 0] + [lindex $via 2]) / 2}]] \
                step {600 -600} net $nets {
            set x [expr {$stub + $step}]
            lappend wiring [list rect metal4 [expr {min($stub, $x) - 52}] [expr {$inner_top + 20}] \
                                             [expr {max($stub, $x) + 52}] [expr {$inner_top + 120}]]
            lappend wiring [list via4 $x $rise]
            lappend wiring [list rect metal5 [expr {$x - 160}] $rise [expr {$x + 160}] $landing]
            lappend wiring [list via4 $x $landing]
            lappend straps [list $net m4 $x $landing 80]
        }
    }
    return [list $local $straps $wiring $members]
}

# ------------------------------------------------------------------------------
# Device list
# ------------------------------------------------------------------------------
set devices {}
foreach {instance table} {xd1 dvccta1 xd2 dvccta2} {
    foreach {name model nets size1 size2} [set $table] {
        set mapped {}
        foreach net $nets {
            if {[dict exists $ports($instance) $net]} {
                lappend mapped [dict get $ports($instance) $net]
            } else {
                lappend mapped ${instance}_$net
            }
        }
        lappend devices [list ${instance}_$name $model $mapped $size1 $size2 $instance]
    }
}
foreach {name model nets size1 size2} $core {
    lappend devices [list $name $model $nets $size1 $size2 core]
}

# Upper row: the transistors of DVCCTA1, the hold switches, DVCCTA2, each
# DVCCTA with its X stage at the outer end, next to the pins.
# Lower row from the left: R1 and R2 interleaved, the resistors of DVCCTA1,
# the array of C1 and C2 and the lead resistor; from the right edge inwards:
# R3 and the resistors of DVCCTA2.
# The X nodes are kept short this way, because their load adds to the loop
# delay that the lead resistor cancels.
set x_stage {XMXA1 XMXA2 XMXA3 XMXA4 XMD5 XMD6 XRXA1 XRXA2}

proc group {devices owner models {names {}}} {
    global x_stage
    set front {}
    set rest {}
    foreach device $devices {
        lassign $device name model nets size1 size2 group
        if {$group ne $owner} continue
        if {[llength $names] && $name ni $names} continue
        if {![llength [lmap pattern $models {
            if {![string match $pattern $model]} continue
            set pattern
        }]]} continue
        if {[lindex [split $name _] end] in $x_stage} {
            lappend front $device
        } else {
            lappend rest $device
        }
    }
    if {[llength $names]} {
        return [arrange [lmap name $names { lsearch -inline -index 0 $rest $name }] $owner]
    }
    return [arrange [concat $front $rest] $owner]
}

# A matched group is drawn as units in the order of its pattern, at the place
# of its first member. A device named k times is split into k units.
proc arrange {list owner} {
    global patterns segment_max
    set out {}
    set done {}
    foreach device $list {
        set name [lindex $device 0]
        if {$name in $done} continue
        set pattern {}
        foreach {group tokens} $patterns {
            if {$group eq $owner && [lindex [split $name _] end] in $tokens} { set pattern $tokens }
        }
        if {![llength $pattern]} {
            lappend out $device
            continue
        }
        set prefix [expr {$owner eq "core" ? "" : "${owner}_"}]
        if {[regexp {^(res|cap)} [lindex $device 1]]} {
            lappend out [array_device $list $pattern $prefix $owner]
            foreach token $pattern { lappend done $prefix$token }
            continue
        }
        set units {}
        foreach token $pattern {
            if {$token eq "D"} { lappend units D; continue }
            set member [lsearch -inline -index 0 $list $prefix$token]
            if {$member eq ""} { error "pattern of $owner names $token outside its row" }
            lappend done $prefix$token
            lassign $member full model nets size1 size2
            set count [llength [lsearch -all $pattern $token]]
            set index [incr seen($full)]
            set unit_name [expr {$count > 1 ? "${full}_$index" : $full}]
            if {[string match res* $model]} {
                lappend units [list $unit_name $model $nets $size1 $size2 $owner]
            } else {
                lappend units [list $unit_name $model $nets [expr {double($size1) / $count}] $size2 $owner]
            }
        }

        # Dummies copy their neighbour's unit, with every terminal on the body net
        for {set k 0} {$k < [llength $units]} {incr k} {
            if {[lindex $units $k] ne "D"} continue
            set neighbour [lindex $units [expr {$k == 0 ? 1 : $k - 1}]]
            lassign $neighbour unit_name model nets size1 size2
            if {[string match res* $model]} {
                set size1 [expr {double($size1) / max(1, int(ceil($size1 / $segment_max - 1e-9)))}]
                set nets {vss vss}
            } else {
                set nets [lrepeat 4 [lindex $nets 3]]
            }
            lset units $k [list ${prefix}dummy[incr ::dummies] $model $nets $size1 $size2 $owner]
        }

        # Units of a mirror share one gate strap: each gate pad reaches its
        # neighbour's in metal1 (see the rows below), and only the middle unit
        # keeps its strap. Every metal4 strap in the channel narrows the
        # columns left for the straps of the lower row.
        set real [lsearch -all -not -glob -index 0 $units ${prefix}dummy*]
        set gates [lsort -unique [lmap k $real { lindex $units $k 2 1 }]]
        if {[llength $gates] == 1 && [llength $real] > 1 &&
                [lindex $real end] - [lindex $real 0] == [llength $real] - 1} {
            incr ::shared_gates
            set middle [lindex $real [expr {[llength $real] / 2}]]
            foreach k $real {
                set ::gate_group([lindex $units $k 0]) $::shared_gates
                if {$k != $middle} { set ::bare_gate([lindex $units $k 0]) 1 }
            }
        }
        lappend out {*}$units
    }
    return $out
}

# Resistors and capacitors named in a pattern become one array: a resistor
# named k times is k equal segments in series, a capacitor named k times is
# k columns of equal units. Nets hold the pattern and each member's nets.
proc array_device {list pattern prefix owner} {
    global cap_rows
    set netmap {}
    set unit {}
    foreach token [lsort -unique $pattern] {
        if {$token eq "D"} continue
        lassign [lsearch -inline -index 0 $list $prefix$token] full model nets size1 size2
        if {$full eq ""} { error "pattern of $owner names $token outside its row" }
        set count [llength [lsearch -all $pattern $token]]
        if {[string match res* $model]} {
            lappend unit [expr {[grid [expr {double($size1) / $count}]] / 200.0}]
        } else {
            set side [expr {sqrt($size1 * $size2 / ($count * $cap_rows))}]
            lappend unit [expr {[grid $side] / 200.0}]
        }
        dict set netmap $token $nets
    }
    if {[llength [lsort -unique $unit]] != 1} { error "units of [join $pattern] differ: $unit" }
    set name [join [dict keys $netmap] _]
    return [list $name $model [list $pattern $netmap] [lindex $unit 0] array $owner]
}

set dummies 0
set shared_gates 0
set rows [dict create \
    upper [concat [group $devices xd1 {*fet* cap*}] \
                  [group $devices core *fet*] \
                  [lreverse [group $devices xd2 {*fet* cap*}]]] \
    lower [concat [group $devices core * {XR2 XR1}] \
                  [group $devices xd1 res*] \
                  [group $devices core * {XC1 XC2 XRZ1 XRZ2}]] \
    right [concat [group $devices core * XR3] \
                  [group $devices xd2 res*]]]

# A unit joins its right neighbour's gate where both share one gate strap.
foreach row {upper lower right} {
    set list [dict get $rows $row]
    for {set k 0} {$k < [llength $list] - 1} {incr k} {
        set left [lindex $list $k 0]
        set right [lindex $list [expr {$k + 1}] 0]
        if {[info exists gate_group($left)] && [info exists gate_group($right)] &&
                $gate_group($left) == $gate_group($right)} {
            set chained($left) 1
        }
    }
}

# ------------------------------------------------------------------------------
# Generation
# ------------------------------------------------------------------------------
set generated 0
drc off
snap internal
load biquad_core

set placed {}
foreach row {upper lower right} {
    set facing [expr {$row eq "upper" ? "down" : "up"}]
    foreach device [dict get $rows $row] {
        lassign $device name model nets size1 size2
        switch -glob $model {
            *fet* {
                # The generator snaps a finger to 0.01 um, so the count is the
                # largest, down to half the most, that splits W on that grid,
                # and the drawn W stays that of the schematic.
                set most [expr {max(1, int(floor($size1 / $finger_min + 1e-9)))}]
                set hundredths [expr {round($size1 * 100)}]
                set nf $most
                for {set count $most} {$count > $most / 2} {incr count -1} {
                    if {$hundredths % $count == 0} { set nf $count; break }
                }
                set w [expr {round(double($hundredths) / $nf) / 100.0}]
                if {$nf > 1 && $size2 < 0.26} {
                    error "$name: $nf fingers at L = $size2 um get interleaved gate contacts"
                }
                set parameters [list w $w l $size2 nf $nf topc 1 botc 0]
            }
            res* {
                if {$size2 eq "array"} {
                    set count [llength [lindex $nets 0]]
                    set l $size1
                } else {
                    set count [expr {max(1, int(ceil($size1 / $segment_max - 1e-9)))}]
                    set l [expr {[grid [expr {double($size1) / $count}]] / 200.0}]
                }
                set parameters [list l $l nx $count]
                # A poly resistor's width is in its model name, a diffusion
                # resistor's is the second size
                if {[string is double -strict $size2]} { lappend parameters w $size2 }
            }
            cap* {
                if {$size2 eq "array"} {
                    dict set placed $name [list $row {*}[cap_array $name $model $size1 {*}$nets]]
                    continue
                }
                set parameters [list w $size1 l $size2 nx 1 ny 1]
            }
        }
        lassign [generate $name $model $parameters] geometry local
        switch -glob $model {
            *fet* {
                set terminals [mos_terminals $geometry $local $nets]
                if {[info exists bare_gate($name)]} {
                    lset terminals 0 [lsearch -all -inline -not -index 1 [lindex $terminals 0] m4]
                    lset terminals 1 [lsearch -all -inline -not -index 0 [lindex $terminals 1] stack]
                }
                if {[info exists chained($name)]} {
                    lassign [mos_gate_pad $geometry $local] x y
                    set reach [expr {$x + [lindex $local 2] - [lindex $local 0] + [grid $device_gap]}]
                    lset terminals 1 [linsert [lindex $terminals 1] 0 \
                        [list rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$reach + 26}] [expr {$y + 32}]]]
                }
            }
            res*  {
                if {$size2 eq "array"} {
                    set terminals [res_array_terminals $geometry {*}$nets $facing]
                } else {
                    set terminals [res_terminals $geometry $nets $facing]
                }
            }
            cap*  { set terminals [cap_terminals $geometry $nets $facing] }
        }
        dict set placed $name [list $row $local {*}$terminals]
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# Metal4 straps of the two rows meet in the channel, so a lower device moves
# along the row until none of its straps comes near an upper one. The right
# group of the lower row is placed from the upper row's right end inwards.
set gap [grid $device_gap]
set offsets {}
set upper_columns {}
set row_ends {}
foreach row {upper lower right} {
    set step [expr {$row eq "right" ? -20 : 20}]
    set x [expr {$row eq "right" ? [dict get $row_ends upper] : [grid $pin_margin]}]
    dict for {name record} $placed {
        lassign $record where local straps
        if {$where ne $row} continue
        lassign $local lx1 ly1 lx2 ly2
        if {$row eq "right"} { set x [expr {$x - ($lx2 - $lx1)}] }
        for {set tries 0} {$tries < 2000} {incr tries} {
            set clear 1
            foreach strap $straps {
                lassign $strap net layer sx sy width
                if {$layer ne "m4" || $row eq "upper"} continue
                set sx [expr {$sx - $lx1 + $x}]
                foreach column $upper_columns {
                    lassign $column cx cw
                    if {abs($sx - $cx) < ($width + $cw) / 2 + 80} { set clear 0 }
                }
            }
            if {$clear} break
            incr x $step
        }
        if {!$clear} { error "$name: no free column for its straps" }
        dict set offsets $name [expr {$x - $lx1}]
        if {$row eq "upper"} {
            foreach strap $straps {
                lassign $strap net layer sx sy width
                if {$layer eq "m4"} { lappend upper_columns [list [expr {$sx - $lx1 + $x}] $width] }
            }
        }
        if {$row eq "right"} {
            set x [expr {$x - $gap}]
        } else {
            set x [expr {$x + $lx2 - $lx1 + $gap}]
        }
    }
    dict set row_ends $row [expr {$x - $step / 20 * $gap}]
}
if {[dict get $row_ends right] < [dict get $row_ends lower]} {
    error "the lower row is wider than the upper one"
}

# ------------------------------------------------------------------------------
# Channel tracks
# ------------------------------------------------------------------------------
set spans [dict create]
dict for {name record} $placed {
    lassign $record row local straps
    set dx [dict get $offsets $name]
    foreach strap $straps {
        lassign $strap net layer sx
        set sx [expr {$sx + $dx}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $sx - 70)}] [expr {max($x2, $sx + 70)}]]
        } else {
            dict set spans $net [list [expr {$sx - 70}] [expr {$sx + 70}]]
        }
    }
}
# Pins go to the nearer side, which keeps the tracks of the X nodes short.
set right 0
dict for {name record} $placed {
    set width [expr {[lindex $record 1 2] - [lindex $record 1 0]}]
    set right [expr {max($right, [dict get $offsets $name] + [lindex $record 1 0] + $width)}]
}
set right [expr {$right + [grid $pin_margin]}]
foreach pin $pins {
    if {![dict exists $spans $pin]} { error "pin $pin has no device" }
    lassign [dict get $spans $pin] x1 x2
    if {$x1 + $x2 < $right} {
        dict set spans $pin [list 0 $x2]
        dict set sides $pin 0
    } else {
        dict set spans $pin [list $x1 $right]
        dict set sides $pin [expr {$right - [grid $track_width]}]
    }
}

# Left-edge packing: a track holds nets whose spans do not overlap.
set order [lsort -integer -index 1 [lmap {net span} $spans {list $net {*}$span}]]
set ends {}
foreach net $shielded {
    dict set tracks $net [list [llength $ends] {*}[dict get $spans $net]]
    lappend ends {}
}
foreach entry $order {
    lassign $entry net x1 x2
    if {$net in $quiet || $net in $shielded} continue
    set track -1
    for {set t [llength $shielded]} {$t < [llength $ends]} {incr t} {
        if {[lindex $ends $t] + 100 <= $x1} { set track $t; break }
    }
    if {$track < 0} { set track [llength $ends]; lappend ends $x2 } else { lset ends $track $x2 }
    dict set tracks $net [list $track $x1 $x2]
}
foreach entry $order {
    lassign $entry net x1 x2
    if {$net ni $quiet} continue
    lappend ends {} $x2
    dict set tracks $net [list [expr {[llength $ends] - 1}] $x1 $x2]
}

set pitch [grid $track_pitch]
set half [expr {[grid $track_width] / 2}]
set upper_base 0
set channel_top [expr {$upper_base - 400}]
# The lower row stands 2.5 um below the last track, so the via4 landings of
# the capacitor array stay clear of straps that end on that track.
set lower_base [expr {$channel_top - ([llength $ends] - 1) * $pitch - 500}]

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
dict for {name record} $placed {
    lassign $record row local straps wiring members
    lassign $local lx1 ly1 lx2 ly2
    set dx [dict get $offsets $name]
    set dy [expr {$row eq "upper" ? $upper_base - $ly1 : $lower_base - $ly2}]
    if {![llength $members]} { set members [list [list $name 0 0 $lx1 $ly1]] }
    foreach member $members {
        lassign $member instance tx ty mx my
        select cell $instance
        move to [expr {$mx + $tx + $dx}] [expr {$my + $ty + $dy}]
        select clear
    }

    foreach item $wiring {
        set args [lassign $item kind]
        switch $kind {
            rect {
                lassign $args layer x1 y1 x2 y2
                paint_rect $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
            }
            via1  { via1_pad  [expr {[lindex $args 0] + $dx}] [expr {[lindex $args 1] + $dy}] }
            via4  { via4_pad  [expr {[lindex $args 0] + $dx}] [expr {[lindex $args 1] + $dy}] }
            body  { body_pad  [expr {[lindex $args 0] + $dx}] [expr {[lindex $args 1] + $dy}] }
            stack { stack_pad [expr {[lindex $args 0] + $dx}] [expr {[lindex $args 1] + $dy}] }
        }
    }

    foreach strap $straps {
        lassign $strap net layer sx sy width
        set x [expr {$sx + $dx}]
        set y [expr {$sy + $dy}]
        set yt [expr {$channel_top - [lindex [dict get $tracks $net] 0] * $pitch}]
        set hw [expr {$width / 2}]
        if {$layer eq "m2"} {
            paint_rect metal2 [expr {$x - 20}] $y [expr {$x + 20}] $yt
            paint_at metal2 $x $yt 56 74
            paint_at metal3 $x $yt 100 100
            paint_at via2 $x $yt 56 56
        } else {
            set over [expr {$yt < $y ? -40 : 40}]
            paint_rect metal4 [expr {$x - $hw}] $y [expr {$x - $hw + $width}] [expr {$yt + $over}]
            paint_at metal3 $x $yt 100 100
            paint_at via3 $x $yt 64 64
        }
    }
}

dict for {net track} $tracks {
    lassign $track t x1 x2
    set y [expr {$channel_top - $t * $pitch}]
    paint_rect metal3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Pins on the side edges
# ------------------------------------------------------------------------------
set index 0
foreach pin $pins {
    set y [expr {$channel_top - [lindex [dict get $tracks $pin] 0] * $pitch}]
    set x [dict get $sides $pin]
    box $x [expr {$y - $half}] [expr {$x + 2 * $half}] [expr {$y + $half}]
    label $pin center metal3
    port make [incr index]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
cellname filepath biquad_core $build
writeall force
gds write $build/biquad_core.gds
set listing [open $build/placement.txt w]
dict for {name record} $placed {
    lassign [lindex $record 1] lx1 ly1 lx2 ly2
    set left [expr {([dict get $offsets $name] + $lx1) / 200.0}]
    puts $listing [format "%-24s %-6s %9.2f %9.2f" $name [lindex $record 0] $left [expr {$left + ($lx2 - $lx1) / 200.0}]]
}
close $listing
puts "biquad_core: [llength [dict keys $placed]] devices, [llength $ends] tracks"
quit -noprompt
