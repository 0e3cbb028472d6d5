cell: rc_past
function: "Q follows D through an RC"
kind: latch
inputs: [D, GATE]
outputs: [Q]
storage: []
sensitive: []
pairs: []
rings: []
ties: []
