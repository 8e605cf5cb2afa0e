Made by run A.
| heavy | 92.1 deg at 8.36e+05 Hz |
| b1 | 0.004009 |
