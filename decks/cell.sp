* ebbage {{cell}} at {{corner}}, {{style}} netlist
.lib "{{models}}" {{process}}
.include "{{netlist}}"
.temp {{temperature}}
.option {{options}}

vsupply vpwr 0 {{vdd}}
{{sources}}
{{loads}}
xcell {{connections}} {{cell}}
{{picks}}
