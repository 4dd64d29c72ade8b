# pad_cap, attempt 1: DUP as 39 stripes of 40 um

The first drawn gomrail_pad had 52 DDN stripes of 0.45 x 58 um and 39 DUP stripes of 0.85 x 40 um. `signoff sim signoff/gomrail_pad.toml padcap` on its extraction gave 4.32 pF at 1.65 V (tt, 27 C), against 0.5 pF. PS and ND were held at 5.61 and 5.67 V at ss_rclow, 85 C.
