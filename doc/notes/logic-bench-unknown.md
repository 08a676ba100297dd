# Logic bench: unknown outputs in Icarus

**What failed.** The first run of the logic bench reported an unknown output at 10 ns, in reset, and then at every clock to the end (59809 samples), although every output printed as 0 or 1.

**Cause.** In Icarus 13, $isunknown on a concatenation of variables returns 1 even when every bit is known. In a small test with a one-bit a and an eight-bit c, both 0, $isunknown({a, c}) and $isunknown({a, a}) gave 1, while $isunknown(c), a vector assigned from {a, c}, and a concatenation of nets gave 0.

**Fix.** The bench tests the XOR reduction of the outputs against X (`=== 1'bx`), which any X or Z bit makes X. A copy of the bench that forces one code bit to Z for 2 us reports 1808 unknown samples, since the bit keeps Z until the next conversion writes the code, and the bench itself reports none.
