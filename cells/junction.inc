* Junction estimates for ASAP7 fins
* A source or drain of n fins is taken as n fin pitches (27 nm) by one contacted
* diffusion length (44 nm); the model card gives the junction capacitance per area
* and perimeter, and nothing reaches it unless every device carries these.
.func aj(n) {n*27n*44n}
.func pj(n) {2*(n*27n+44n)}
