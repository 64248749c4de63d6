| sweep | corner | frequency (MHz) | peak at the pin (V) | shift (mV) | note |
|---|---|---|---|---|---|
| band | tt | 30 | 0.5 | -0.629 |  |
| band | tt | 1000 | 0.5 | none | shift withheld |
| level | ff_hot | 100 | 1 | +0.874 |  |
