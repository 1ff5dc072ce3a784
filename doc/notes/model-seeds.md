# Correlated draws from neighbouring seeds

The real-number model draws its noise and its mismatch offsets with `$dist_normal`, and the
mismatch runs use the seeds 1, 2, 3 and so on. With the plain seed as the starting state, the
first eleven draws of seeds 1 to 1000 (the three comparator and eight buffer offsets of one
mismatch sample) were correlated between neighbouring seeds by up to -0.28, about nine times
what independent draws give over 1000 pairs. `$dist_normal` steps a linear congruential state,
so two starting values that differ by one give related sequences, and a mismatch run over
consecutive seeds would have been far from 200 independent parts.

The model now hashes every seed that it takes from a plusarg with a 32-bit integer mixer
before the first draw. Over the same 1000 seeds the correlation between neighbours then stays
within ±0.06 and the largest correlation between any two of the eleven draws is 0.09, which is
what independent draws give. Seen in a small Icarus bench that printed the draws of each seed
and was not kept.
