# bridge_trim_err_hot, attempt 3: a mirror selection with narrow trees (2026-12-21)

Row: bridge DC trimmed at 25 C, error at 125 C against tt's committed curve, within 0.5 C.

Tried: the coarse trim into both nodes (code k into VGP, its mirror 63 - k into VGN, each through
its own Rt_c), which keeps the nodes at VDD_BR/2, with the trees narrow at minimum length (NMOS W 4,
PMOS W 8, L 0.15) so that their junction leakage into the coarse string at 125 C is small; tt's
curve regenerated (code 19/39).

Figure (run b3, `signoff sim signoff/dense-bridge.toml bridge_dc --corner ss_cold,ff_hot`, on the
extracted bridge): -0.273 C at ss_cold (met; -0.612 before) and +0.778 C at ff_hot (missed,
unchanged); at the crossed corners (run x2) +0.804 C (ss with low passives) and +0.769 C (ff at
1.62 V with low passives), -0.273 and -0.006 C at the two high-passive crossings. What is left
misses at every low-resistor corner and at none of the others.
