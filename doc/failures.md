# Design failures

Each note gives what failed, its cause and the fix. Runs are schematic simulations at the corner named.

## Bench and flow

- The oscillator bench stopped on its first deck with "Error: ... out of range for cosh". The kit's varactor model evaluates cosh() on wild Newton steps of the operating point, ngspice rejects that step and the solution converges. The bench now lets exactly that message through and still stops on any other error line.
