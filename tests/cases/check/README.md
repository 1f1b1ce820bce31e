# Check and predict cases

The project wrote these netlists for the tests of `abode predict` and `abode check`. `ring.spice` is a three-stage ring whose node capacitors sum to 1.253 fF (n0), 1.45 fF (n1) and 1.1 fF (n2), with a coupling capacitor between n0 and n1, one between n2 and its tap and one from n1 to a bias net (each counted once on every ring node it touches), a capacitor between two pieces of n1 (not counted), a value in femtofarads and a continuation line. `open_node.spice` is the same ring with no capacitor from n2 to another net, so it must be refused.
