# Signal pins on the die edge

place_pins -hor_layers Metal3 -ver_layers Metal2
