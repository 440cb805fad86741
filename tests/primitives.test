# Sizes of a legal call; each case overrides one of them
set pair {-pulldown_width 0.45 -pullup_width 0.15 -length 0.13}
set device {-width 0.30 -length 0.13}
set stack {-height 1.09 -tracks {0.22 0.74}}
set gate {-height 1.09 -track 0.74}
set schmitt {-pulldown_width 0.45 -feedback_width 0.15 -pullup_width 0.15 -length 0.13}

# KIT RULES
test rules-nokit {a kit with no rules file stops with a clear error} -body {
    refused rules::load nokit
} -match glob -result {{rules: no rules file for kit 'nokit' (looked for */magic/rules/nokit.tcl)} painted 0}

test rules-unknown {a rule the kit does not give stops} -body {
    refused rules::get Gat.zz
} -result {{rules: kit 'ihp-sg13g2' gives no value for rule Gat.zz} painted 0}

# XPAIR
test xpair-pulldown-below {pull-down width just below Act.a} -body {
    refused xpair {*}$::pair -pulldown_width 0.145
} -result {{xpair: pulldown_width 0.145 um is below 0.15 um (Act.a)} painted 0}

test xpair-pulldown-at {pull-down width at Act.a draws} -body {
    drawn xpair {*}$::pair -pulldown_width 0.15
} -result 1

test xpair-pullup-below {pull-up width just below Act.a} -body {
    refused xpair {*}$::pair -pullup_width 0.145
} -result {{xpair: pullup_width 0.145 um is below 0.15 um (Act.a)} painted 0}

test xpair-length-below {gate length just below Gat.a} -body {
    refused xpair {*}$::pair -length 0.125
} -result {{xpair: length 0.125 um is below 0.13 um (Gat.a)} painted 0}

test draw-beyond-reach {a shape beyond the reach of the builder} -body {
    refused draw::units 100000.005
} -result {{draw: a shape reaches 100000.005 um, beyond the 100000 um from the origin that the builder draws} painted 0}

test xpair-pullup-length-below {pull-up length just below the track's length} -body {
    refused xpair {*}$::pair -pullup_length 0.125
} -result {{xpair: pullup_length 0.125 um is below 0.13 um (the track's length)} painted 0}

test xpair-pullup-length-at {pull-up length equal to the track's draws as before} -body {
    drawn xpair {*}$::pair -pullup_length 0.13
} -result 1

test xpair-pullup-length-longer {a longer pull-up raises its drain by the added length} -body {
    set short [dict get [xpair {*}$::pair -dry 1] drain_y]
    set long [dict get [xpair {*}$::pair -pullup_length 0.18 -dry 1] drain_y]
    format %.3f [expr {$long - $short}]
} -result 0.050

test xpair-above-largest {a width above the largest size the builder draws} -body {
    refused xpair {*}$::pair -pulldown_width 1000.005
} -result {{xpair: pulldown_width 1000.005 um is above the largest size of 1000 um that the builder draws} painted 0}

test xpair-far-above-largest {the width that crashed Magic's GDS writer} -body {
    refused xpair {*}$::pair -pulldown_width 1e9
} -result {{xpair: pulldown_width 1e9 um is above the largest size of 1000 um that the builder draws} painted 0}

test xpair-off-grid {pull-down width off the 5 nm grid} -body {
    refused xpair {*}$::pair -pulldown_width 0.452
} -result {{xpair: pulldown_width 0.452 um is off the 5 nm grid (grid)} painted 0}

test xpair-not-number {pull-up width that is not a number} -body {
    refused xpair {*}$::pair -pullup_width wide
} -result {{xpair: pullup_width 'wide' is not a number in um (Act.a)} painted 0}

test xpair-height-below {cell height just below the least that keeps the pull-up pSD clear of Magic's closing} -body {
    set least [dict get [xpair {*}$::pair -dry 1] height_min]
    refused xpair {*}$::pair -height [expr {$least - 0.01}]
} -result {{xpair: height 1.08 um is below 1.09 um (Cnt.f, pSD.c)} painted 0}

test xpair-height-centring {a cell height whose middle is off the grid cannot centre the storage contacts} -body {
    refused xpair {*}$::pair -height 1.095
} -result {{xpair: height 1.095 um is off the 10 nm grid that centring on a contact needs (grid)} painted 0}

test xpair-origin-off-grid {origin off the grid} -body {
    refused xpair {*}$::pair -origin {0.001 0}
} -result {{xpair: origin 0.001 um is off the 5 nm grid (grid)} painted 0}

test xpair-orientation {unknown orientation} -body {
    refused xpair {*}$::pair -orient E
} -result {{xpair: orientation 'E' is not one of N S FN FS R90 R270} painted 0}

test xpair-required {a size left out} -body {
    refused xpair -pulldown_width 0.45 -length 0.13
} -result {{xpair: option -pullup_width is required} painted 0}

test readstack-required {a read width left out} -body {
    refused readstack -length 0.13 {*}$::stack
} -result {{readstack: option -width is required} painted 0}

test xpair-option {unknown option} -body {
    refused xpair {*}$::pair -widht 0.45
} -match glob -result {{xpair: unknown option '-widht' *} painted 0}

# STPAIR
test stpair-draws {the pair at the drawn sizes of the 10T draws} -body {
    drawn stpair {*}$::schmitt
} -result 1

test stpair-plan {a dry run paints nothing and gives the least height of the pair} -body {
    set ::painted 0
    set plan [stpair {*}$::schmitt -dry 1]
    list $::painted [draw::show [dict get $plan height]] [draw::show [dict get $plan node_y]]
} -result {0 1.47 0.96}

test stpair-pulldown-below {NL1 width just below Act.a} -body {
    refused stpair {*}$::schmitt -pulldown_width 0.145
} -result {{stpair: pulldown_width 0.145 um is below 0.15 um (Act.a)} painted 0}

test stpair-pulldown-at {NL1 and NL2 at Act.a draw as dogbones} -body {
    drawn stpair {*}$::schmitt -pulldown_width 0.15
} -result 1

test stpair-foot-below {NL2 width just below Act.a} -body {
    refused stpair {*}$::schmitt -foot_width 0.145
} -result {{stpair: foot_width 0.145 um is below 0.15 um (Act.a)} painted 0}

test stpair-foot-wider {an NL2 wider than NL1 moves the upper track up to keep Act.c past the lower gate} -body {
    set even [dict get [stpair {*}$::schmitt -dry 1] upper]
    set wide [dict get [stpair {*}$::schmitt -foot_width 0.60 -dry 1] upper]
    list [draw::show [expr {[lindex $wide 0] - [lindex $even 0]}]] [drawn stpair {*}$::schmitt -foot_width 0.60]
} -result {0.01 1}

test stpair-feedback-below {NFL width just below Act.a} -body {
    refused stpair {*}$::schmitt -feedback_width 0.145
} -result {{stpair: feedback_width 0.145 um is below 0.15 um (Act.a)} painted 0}

test stpair-feedback-centring {an NFL width that cannot be centred on its drain contact} -body {
    refused stpair {*}$::schmitt -feedback_width 0.155
} -result {{stpair: feedback_width 0.155 um is off the 10 nm grid that centring on a contact needs (grid)} painted 0}

test stpair-feedback-wide {an NFL as wide as its contact region draws} -body {
    drawn stpair {*}$::schmitt -feedback_width 0.30
} -result 1

test stpair-pullup-below {PL width just below Act.a} -body {
    refused stpair {*}$::schmitt -pullup_width 0.145
} -result {{stpair: pullup_width 0.145 um is below 0.15 um (Act.a)} painted 0}

test stpair-length-below {gate length just below Gat.a} -body {
    refused stpair {*}$::schmitt -length 0.125
} -result {{stpair: length 0.125 um is below 0.13 um (Gat.a)} painted 0}

test stpair-length-centring {a gate length on the 5 nm grid but not on 10 nm cannot be centred} -body {
    refused stpair {*}$::schmitt -length 0.135
} -result {{stpair: length 0.135 um is off the 10 nm grid that centring on a contact needs (grid)} painted 0}

test stpair-off-grid {NL1 width off the 5 nm grid} -body {
    refused stpair {*}$::schmitt -pulldown_width 0.452
} -result {{stpair: pulldown_width 0.452 um is off the 5 nm grid (grid)} painted 0}

test stpair-not-number {NFL width that is not a number} -body {
    refused stpair {*}$::schmitt -feedback_width narrow
} -result {{stpair: feedback_width 'narrow' is not a number in um (Act.a)} painted 0}

test stpair-height-below {cell height just below the least that leaves room for the access device} -body {
    refused stpair {*}$::schmitt -height 1.465
} -result {{stpair: height 1.465 um is below 1.47 um (Cnt.f, pSD.c)} painted 0}

test stpair-origin-off-grid {origin off the grid} -body {
    refused stpair {*}$::schmitt -origin {0 0.003}
} -result {{stpair: origin 0.003 um is off the 5 nm grid (grid)} painted 0}

test stpair-orientation {unknown orientation} -body {
    refused stpair {*}$::schmitt -orient W
} -result {{stpair: orientation 'W' is not one of N S FN FS R90 R270} painted 0}

test stpair-turned {a pair turned R90 maps its Q contact with the turn} -body {
    set plan [stpair {*}$::schmitt -origin {10 0} -orient R90 -dry 1]
    lmap value [dict get $plan pins q] {draw::show $value}
} -result {9.04 0.15}

test stpair-required {the NFL width left out} -body {
    refused stpair -pulldown_width 0.45 -pullup_width 0.15 -length 0.13
} -result {{stpair: option -feedback_width is required} painted 0}

test stpair-option {unknown option} -body {
    refused stpair {*}$::schmitt -feedback 0.15
} -match glob -result {{stpair: unknown option '-feedback' *} painted 0}

# ACCESS
test access-width-below {access width just below Act.a} -body {
    refused access {*}$::device {*}$::gate -width 0.145
} -result {{access: width 0.145 um is below 0.15 um (Act.a)} painted 0}

test access-width-at {access width at Act.a draws, at a height that leaves its dogbone room} -body {
    drawn access {*}$::device -height 1.2 -track 0.82 -width 0.15
} -result 1

test access-length-below {access length just below Gat.a} -body {
    refused access {*}$::device {*}$::gate -length 0.125
} -result {{access: length 0.125 um is below 0.13 um (Gat.a)} painted 0}

test access-off-grid {access width off the grid} -body {
    refused access {*}$::device {*}$::gate -width 0.302
} -result {{access: width 0.302 um is off the 5 nm grid (grid)} painted 0}

test access-not-number {access length that is not a number} -body {
    refused access {*}$::device {*}$::gate -length {}
} -result {{access: length '' is not a number in um (Gat.a)} painted 0}

test access-reach-below {word-line contact just closer to the strip than Cnt.e allows} -body {
    set least [dict get [access {*}$::device {*}$::gate -dry 1] reach_min]
    refused access {*}$::device {*}$::gate -reach [expr {$least - 0.005}]
} -result {{access: reach 0.215 um is below 0.22 um (Cnt.e)} painted 0}

test access-track-low {gate track just below the least that keeps Cnt.f from the storage contact} -body {
    refused access {*}$::device {*}$::gate -track 0.73
} -result {{access: track 0.73 um is below 0.735 um, too close to the storage contact (Cnt.f)} painted 0}

test access-track-high {gate track just above the most that keeps Cnt.f from the bitline contact} -body {
    refused access {*}$::device {*}$::gate -track 0.775
} -result {{access: track 0.775 um is above 0.77 um, too close to the bitline contact (Cnt.f)} painted 0}

# TAPSTRAP
test tapstrap-length-below {strap just shorter than its Activ and pSD areas allow} -body {
    set least [dict get [tapstrap -kind substrate -dry 1] shortest]
    refused tapstrap -kind substrate -length [expr {$least - 0.005}]
} -result {{tapstrap: length 0.63 um is below 0.635 um (Act.d, pSD.k)} painted 0}

test tapstrap-well-length-below {well strap just shorter than Act.d allows} -body {
    refused tapstrap -kind well -length 0.405
} -result {{tapstrap: length 0.405 um is below 0.41 um (Act.d)} painted 0}

test tapstrap-shortest {the shortest strap draws} -body {
    drawn tapstrap -kind well
} -result 1

test tapstrap-width-below {strap narrower than one contact with its enclosure} -body {
    refused tapstrap -width 0.295
} -result {{tapstrap: width 0.295 um is below 0.3 um (Cnt.c)} painted 0}

test tapstrap-off-grid {strap length off the grid} -body {
    refused tapstrap -kind well -length 0.4125
} -result {{tapstrap: length 0.4125 um is off the 5 nm grid (grid)} painted 0}

test tapstrap-not-number {strap length that is not a number} -body {
    refused tapstrap -length 1um
} -result {{tapstrap: length '1um' is not a number in um (Act.d, pSD.k)} painted 0}

test tapstrap-orientation {a strap turned to an orientation that is not one of Magic's} -body {
    refused tapstrap -kind well -orient E
} -result {{tapstrap: orientation 'E' is not one of N S FN FS R90 R270} painted 0}

test tapstrap-kind {unknown tie kind} -body {
    refused tapstrap -kind deep
} -result {{tapstrap: kind 'deep' is not substrate or well} painted 0}

# READSTACK
test readstack-width-below {read width just below Act.a} -body {
    refused readstack {*}$::device {*}$::stack -width 0.145
} -result {{readstack: width 0.145 um is below 0.15 um (Act.a)} painted 0}

test readstack-width-at {read width at Act.a draws} -body {
    drawn readstack {*}$::device {*}$::stack -width 0.15
} -result 1

test readstack-length-below {read length just below Gat.a} -body {
    refused readstack {*}$::device {*}$::stack -length 0.125
} -result {{readstack: length 0.125 um is below 0.13 um (Gat.a)} painted 0}

test readstack-off-grid {read width off the grid} -body {
    refused readstack {*}$::device {*}$::stack -width 0.3001
} -result {{readstack: width 0.3001 um is off the 5 nm grid (grid)} painted 0}

test readstack-not-number {read length that is not a number} -body {
    refused readstack {*}$::device {*}$::stack -length short
} -result {{readstack: length 'short' is not a number in um (Gat.a)} painted 0}

test readstack-tracks-shape {one track given where the stack needs the lower and the upper} -body {
    refused readstack {*}$::device -height 1.09 -tracks 0.22
} -result {{readstack: tracks '0.22' is not {lower upper}, the y of each gate's lower edge (tracks)} painted 0}

test readstack-tracks-close {upper gate closer than Gat.b to the lower gate} -body {
    refused readstack {*}$::device -height 1.09 -tracks {0.22 0.525}
} -result {{readstack: upper track 0.525 um is less than Gat.b above the lower gate (Gat.b)} painted 0}

test readstack-edge-below {read word-line contact on the cell edge just closer to the strip than Cnt.e allows} -body {
    refused readstack {*}$::device {*}$::stack -edge 0.215
} -result {{readstack: edge 0.215 um is below 0.22 um (Cnt.e)} painted 0}

# CENTRING GRID
test xpair-length-centring {a gate length on the 5 nm grid but not on 10 nm cannot be centred} -body {
    refused xpair {*}$::pair -length 0.135
} -result {{xpair: length 0.135 um is off the 10 nm grid that centring on a contact needs (grid)} painted 0}

test access-width-centring {an access width that cannot be centred on its bitline contact} -body {
    refused access {*}$::device {*}$::gate -width 0.305
} -result {{access: width 0.305 um is off the 10 nm grid that centring on a contact needs (grid)} painted 0}

test tapstrap-width-centring {a strap width that cannot be centred on its contact} -body {
    refused tapstrap -width 0.305
} -result {{tapstrap: width 0.305 um is off the 10 nm grid that centring on a contact needs (grid)} painted 0}

test xpair-pulldown-odd {a pull-down width of an odd number of grid steps draws} -body {
    drawn xpair {*}$::pair -pulldown_width 0.375
} -result 1
