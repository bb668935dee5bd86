# Edge noise: folding test passed with the ratio inverted

A copy of coreclock/edge_noise.py with the white part divided by the ratio instead of multiplied still passed the folding test, and so did copies off by a factor of 2. The cause was pytest.approx, whose default absolute tolerance of 1e-12 accepts any two timing densities near 1e-33 s²/Hz as equal. Every comparison of a small quantity in tests/test_edge_noise.py now passes abs=0, and the same mutated copies fail the tests.
