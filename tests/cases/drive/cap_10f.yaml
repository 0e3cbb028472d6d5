cell: cap_10f
function: "an ideal 10 fF capacitor on D"
kind: latch
inputs: [D, GATE]
outputs: [Q]
storage: []
sensitive: []
pairs: []
rings: []
ties: []
