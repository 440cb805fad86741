# Widths and lengths in um, shared by every cell and carried to the schematics
set ::sizes [dict create \
    pulldown_width 0.45 \
    access_width   0.30 \
    pullup_width   0.20 \
    pullup_length  0.18 \
    read_width     0.30 \
    length         0.13 \
    st_pulldown_width 0.45 \
    st_feedback_width 0.15 \
    st_pullup_width   0.15 \
]
