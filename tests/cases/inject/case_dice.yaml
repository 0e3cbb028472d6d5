cell: case_dice
function: "Q follows D while GATE is high and holds while GATE is low"
kind: latch
inputs: [D, GATE]
outputs: [Q]
storage: [X0, X1, X2, X3, Y]
sensitive: []
pairs:
  - [X1, Y]
  - [X0, X1]
  - [X0, X2]
rings: []
ties: []
