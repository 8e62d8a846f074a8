* ebbage device check at {{process}}
.lib "{{models}}" {{process}}

* NMOS gates and drains are driven from ground, PMOS gates and drains from the rail
vsupply rail 0 {{vdd}}
vgsn gn 0 0
vdsn dn 0 0
vgsp gp rail 0
vdsp dp rail 0
{{devices}}
