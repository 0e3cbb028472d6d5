cell: case_dynamic
function: "Q follows D while GATE is high and holds while GATE is low"
kind: latch
inputs: [D, GATE]
outputs: [Q]
storage: [X, Xb]
sensitive: []
pairs:
  - [X, Xb]
rings: []
ties: []
