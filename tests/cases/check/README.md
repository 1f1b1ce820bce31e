# Check and predict cases

The project wrote these netlists for the tests of `abode predict` and `abode check`. `ring.spice` is a three-stage ring whose node capacitors sum to 1.453 fF (n0), 1.65 fF (n1) and 1.2 fF (n2), with a coupling capacitor between n0 and n1 and one between n2 and its tap (each counted twice), one from n1 to a bias net (counted once), a capacitor between two pieces of n1, a value in femtofarads and a continuation line. `open_node.spice` is the same ring with no capacitor from n2 to another net, so it must be refused.
