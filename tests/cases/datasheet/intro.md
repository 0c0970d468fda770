# Small filter datasheet

The small filter exists only for the datasheet tests.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VIN | input | VDD/2 ± 0.3 V | signal |
