cell: case_latch
function: "Q follows D while GATE is high and holds while GATE is low"
kind: latch
inputs: [D, GATE]
outputs: [Q]
storage: [S1, S2]
sensitive: []
pairs:
  - [S1, S2]
rings: []
ties: []
