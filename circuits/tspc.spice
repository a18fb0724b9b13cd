.subckt tspc in out vdd vss

* input stage, a follows not qb while in is low
XMP1 x1 qb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; pulls a high within half a period at 4.4 GHz, slow
XMP2 a in x1 vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; as XMP1
XMN1 a qb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; pulls a low, weaker than the pmos stack

* precharge stage, b evaluates on the rising edge
XMP3 b in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; precharges b while in is low
XMN2 b a y2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; discharges b on the rising edge
XMN3 y2 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; footer, as XMN2

* output stage
XMP4 qb b vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; sets qb when b falls
XMN4 qb in y3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears qb while in is high
XMN5 y3 b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; clears qb, as XMN4

* buffer
XMN6 c qb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; small, light load on the dynamic node qb
XMP6 c qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; twice the nmos
XMN7 out c vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u ; about 30 fF (next tspc, two flop clocks, wire)
XMP7 out c vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; twice the nmos

* wire loads
Cw_a a vss 0.5f ; est. local wire
Cw_b b vss 0.5f ; est. local wire
Cw_qb qb vss 1f ; est. feedback to the input stage
Cw_c c vss 0.5f ; est. local wire
Cw_out out vss 3f ; est. output wire inside the cell
.ends tspc
