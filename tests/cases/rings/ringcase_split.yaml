cell: ringcase
function: "two inverters that store X and its inverse"
kind: latch
inputs: []
outputs: [X]
storage: [X, Xb]
sensitive: []
pairs:
  - [X, Xb]
rings:
  - instance: RN1
    tap: ptap1
    guards: [X]
  - instance: RN2
    tap: ptap1
    guards: [Xb]
  - instance: RP
    tap: ntap1
    guards: [X, Xb]
ties: [TVSS, TVDD]
