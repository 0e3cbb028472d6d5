cell: ringcase
function: "two inverters that store X and its inverse"
kind: latch
inputs: []
outputs: [X]
storage: [X, Xb]
sensitive: []
pairs:
  - [Xb, X]
rings:
  - instance: RN
    tap: ptap1
    guards: [X, Xb]
  - instance: RP
    tap: ntap1
    guards: [X, Xb]
ties: [TVSS, TVDD]
