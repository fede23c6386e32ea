load level_shift

set width 17.6
set height 20.0

# RAILS
rect metal3 0 0 $width 1.2
rect metal3 0 17.0 $width 18.2
rect metal3 0 18.8 $width $height

# PULL-DOWNS
# Each drain sits right under the drain of the load above it.
device xn_set nfet_g5v0d10v5 3.4 6.0 w 4 l 0.5 nf 1
device xn_clear nfet_g5v0d10v5 8.2 6.0 w 4 l 0.5 nf 1

# CROSS-COUPLED LOADS
device xp_out_b pfet_g5v0d10v5 2.65 13.5 w 0.42 l 2 nf 1
device xp_out pfet_g5v0d10v5 8.95 13.5 w 0.42 l 2 nf 1
rect nwell 0.36 11.805 11.24 15.195

# POWER-UP CAPACITORS
device xc_out cap_mim_m3_1 14.6 5.0 w 3 l 3
device xc_out_b cap_mim_m3_1 14.6 14.0 w 3 l 3

# VSS
foreach {ring source} {2.335 3.005 9.265 8.595} {
    via mcon $ring 6.0
    hwire metal1 6.0 $ring $source 0.4
    via via1 $source 6.0
    vwire metal2 $source 0.6 6.0
    via via2 $source 0.6
}
rect metal4 16.53 0.4 17.01 5.0
via via3 16.77 0.6

# VDDA
foreach {ring source} {0.835 1.505 10.765 10.095} {
    via mcon $ring 13.5
    hwire metal1 13.5 $ring $source 0.4
    via via1 $source 13.5
    vwire metal2 $source 13.5 19.4
    via via2 $source 19.4
}
rect metal4 13.6 14.6 14.2 19.8
via via3 13.9 19.4

# INPUTS
rect metal1 3.06 8.16 3.44 9.99
via via1 3.25 9.8
vwire metal2 1.0 0.15 9.8
hwire metal2 9.8 1.0 3.25
rect metal1 8.16 8.16 8.54 9.99
via via1 8.35 9.8
vwire metal2 9.9 0.15 9.8
hwire metal2 9.8 8.35 9.9

# OUT
via via1 7.805 7.0
via via1 7.805 13.5
vwire metal2 7.805 5.0 [expr {$height - 0.15}]
rect metal1 2.01 14.06 2.39 15.99
via via1 2.2 15.8
hwire metal2 15.8 2.2 7.805
via via2 7.805 5.0
hwire metal3 5.0 7.805 10.75 0.4
via via3 10.75 5.0
rect metal4 10.5 4.7 12.8 5.3

# OUT_B
via via1 3.795 7.0
via via1 3.795 13.5
vwire metal2 3.795 7.0 13.5
rect metal1 9.11 14.06 9.49 15.99
via via1 9.3 15.8
vwire metal2 9.3 15.8 [expr {$height - 0.15}]
rect metal1 9.11 10.41 9.49 12.97
stack 9.3 10.6 1 3
via via2 3.795 10.6
hwire metal3 10.6 3.795 9.3 0.4
hwire metal3 10.6 9.3 16.77 0.4
via via3 16.77 10.6
rect metal4 16.53 10.35 17.01 12.6

# PORTS
pin vdda metal3 0 18.8 1.0 $height
pin dvdd metal3 0 17.0 1.0 18.2
pin vss metal3 0 0 1.0 1.2
pin in metal2 0.85 0 1.15 0.5
pin in_b metal2 9.75 0 10.05 0.5
pin out metal2 7.655 19.5 7.955 $height
pin out_b metal2 9.15 19.5 9.45 $height
