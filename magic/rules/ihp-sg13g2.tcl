# LAYERS
# Magic type names of the kit's technology file, by the role a primitive asks for
set ::rules::layer [dict create \
    ndiff ndiff \
    pdiff pdiff \
    ndiff_contact ndc \
    pdiff_contact pdc \
    substrate_tie psd \
    substrate_tie_contact psc \
    well_tie nsd \
    well_tie_contact nsc \
    poly poly \
    poly_contact pc \
    metal1 metal1 \
    via1 via1 \
    metal2 metal2 \
    via2 via2 \
    metal3 metal3 \
    via3 via3 \
    metal4 metal4 \
    nwell nwell \
]

# RULES
# Values in um (areas in um2), named as in the SG13G2 layout rules
set ::rules::value [dict create \
    grid     0.005 \
    NW.a     0.62 \
    NW.b     0.62 \
    NW.c     0.31 \
    NW.d     0.31 \
    NW.e     0.24 \
    NW.f     0.24 \
    Act.a    0.15 \
    Act.b    0.21 \
    Act.c    0.23 \
    Act.d    0.122 \
    Gat.a    0.13 \
    Gat.b    0.18 \
    Gat.c    0.18 \
    Gat.d    0.07 \
    Gat.e    0.09 \
    pSD.a    0.31 \
    pSD.b    0.31 \
    pSD.c    0.18 \
    pSD.c1   0.03 \
    pSD.d    0.18 \
    pSD.d1   0.03 \
    pSD.e    0.30 \
    pSD.f    0.30 \
    pSD.g    0.09 \
    pSD.i    0.30 \
    pSD.j    0.30 \
    pSD.k    0.25 \
    pSD.l    0.25 \
    Cnt.a    0.16 \
    Cnt.b    0.18 \
    Cnt.c    0.07 \
    Cnt.d    0.07 \
    Cnt.e    0.14 \
    Cnt.f    0.11 \
    Cnt.g1   0.09 \
    Cnt.g2   0.09 \
    M1.c     0.0 \
    M1.a     0.16 \
    M1.b     0.18 \
    M1.c1    0.05 \
    M1.d     0.09 \
    V1.a     0.19 \
    V1.b     0.22 \
    V1.c     0.01 \
    V1.c1    0.05 \
    M2.a     0.20 \
    M2.b     0.21 \
    M2.c     0.005 \
    M2.c1    0.05 \
    M2.d     0.144 \
    V2.a     0.19 \
    V2.b     0.22 \
    V2.c     0.005 \
    V2.c1    0.05 \
    M3.a     0.20 \
    M3.b     0.21 \
    M3.c     0.005 \
    M3.c1    0.05 \
    M3.d     0.144 \
    V3.a     0.19 \
    V3.b     0.22 \
    V3.c     0.005 \
    V3.c1    0.05 \
    M4.a     0.20 \
    M4.b     0.21 \
    M4.c     0.005 \
    M4.c1    0.05 \
    M4.d     0.144 \
    LU.b     20.0 \
]

# Magic's GDS writer grows pSD by this, merges, and shrinks it back, so it closes narrower gaps
dict set ::rules::value magic_psd_close 0.185

# Cuts drawn in Magic carry a border that the GDS writer strips: 0 for Cont, 5 nm for the vias
set ::rules::cut_border [dict create poly_contact 0 ndiff_contact 0 pdiff_contact 0 \
    substrate_tie_contact 0 well_tie_contact 0 via1 0.005 via2 0.005 via3 0.005]

# TECHNOLOGY
set ::rules::tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
