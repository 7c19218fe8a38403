* soa_overdrive: Y = !A on VDDB, with one npn13G2 from VDDB to Y whose base is tied to Y through
* RB. Its VCE reaches VDDB while Y is low, so a VDDB above 1.6 V drives it past the model card.
.SUBCKT soa_overdrive A Y VDDB VSS
*.PININFO A:I Y:O VDDB:B VSS:B
MPA Y A VDDB VDDB sg13_hv_pmos w=1.84u l=0.4u ng=1 m=1
MNA Y A VSS VSS sg13_hv_nmos w=1.3u l=0.45u ng=2 m=1
RB B Y 10k
Q0 VDDB B Y VSS npn13G2 Nx=1
.ENDS
