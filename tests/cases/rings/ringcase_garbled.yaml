cell: ringcase
storage: [X, Xb
pairs:
  - [X, Xb]
