# Layout: landings next to MIM capacitors

The first basq_buf with its three MIM capacitors failed both DRC decks (`signoff run` on a scratch configuration of basq_buf, `--only drc,lvs`):

| rule | what it caught |
|---|---|
| capm.2b_a (KLayout), capm.11 (Magic) | the third-metal landing of a top plate 0.46 um from the bottom plate and 0.66 um from the MIM; the rules ask for 1.2 um and 1.34 um |
| capm.8 / via2.4 (Magic) | the bottom plate's via2 under the MIM |
| m3.6, met3.6 | the landing pad, 0.14 um2 against 0.24 um2 |

The top plate now leaves on fourth metal to a landing 2.4 um beyond the MIM's edge, with a 0.6 x 0.6 um third-metal pad. The bottom plate's via2 sits beside the MIM, on the part of the bottom plate that holds the generator's own bottom-plate contact.
