# Figures not yet met

| what | target | measured | issue |
|---|---|---|---|
| width of the mirror adder uca12t_fa_1 | <= 15 sites (28.15 um2, under the OSU 12-track addf_1's 31.26 um2) | 16 sites (30.03 um2): every series node needs a contact, a bare one leaves no room for a gate contact beside its two gates | 5 |
