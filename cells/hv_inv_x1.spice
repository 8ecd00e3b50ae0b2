* hv_inv_x1: Y = !A on VDDH, thick-oxide devices only (Architecture, section 3: central, template cell).
* Written by hand, never derived from the layout. Sizes: the NMOS is the narrowest finger the row
* draws, with a contact on each side of the VDDL track's band (N+ Activ from y = 0.30 to 1.38 um); the
* PMOS fills the band's P+ Activ less pSD.i1 (y = 3.30 to 4.24 um). l is each device's least: Gat.a3
* (0.45 um), Gat.a4 (0.40 um).
.subckt hv_inv_x1 A Y VDDH VSS
Xmn Y A VSS VSS sg13_hv_nmos w=1.08u l=0.45u ng=1
Xmp Y A VDDH VDDH sg13_hv_pmos w=0.94u l=0.40u ng=1
.ends hv_inv_x1
