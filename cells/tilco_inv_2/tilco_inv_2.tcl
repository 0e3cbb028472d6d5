# tilco_inv_2 layout

tilco::begin tilco_inv_2 4
tilco::frame

# Diffusion, two fingers each, its ends 0.18 from the sides so that pSD
# meets the neighbour's at the side (pSD.b)
tilco::nstrip 0.18 1.74
tilco::pstrip 0.18 1.74

# Gates, joined by a poly bar between the rows
tilco::rect poly 0.64 0.53 0.77 4.71
tilco::rect poly 1.15 0.53 1.28 4.71
tilco::rect poly 0.64 1.95 1.28 2.25
tilco::gate_pad 0.72 2.10

# Source and drain contacts
foreach x {0.45 0.96 1.47} {
    foreach y {0.86 1.20} { tilco::cut ndc $x $y }
    foreach y {3.56 3.90 4.24} { tilco::cut pdc $x $y }
}

# Sources to the rails
tilco::rect m1 0.37 0 0.53 1.33
tilco::rect m1 1.39 0 1.55 1.33
tilco::rect m1 0.37 3.43 0.53 $tilco::row
tilco::rect m1 1.39 3.43 1.55 $tilco::row

# Output, stepped onto the Metal2 track at x = 1.20
tilco::rect m1 0.88 0.73 1.04 1.71
tilco::rect m1 0.88 1.55 1.28 1.71
tilco::rect m1 1.12 1.55 1.28 3.25
tilco::rect m1 0.88 3.09 1.28 3.25
tilco::rect m1 0.88 3.09 1.04 4.37

# Pins on two track crossings each
tilco::pin A input {*}[tilco::landing 1 5 6]
tilco::pin Y output {*}[tilco::landing 2 5 6]

tilco::finish $::tilco_build
