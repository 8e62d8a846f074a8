* device sweep {{key}}
echo "ebb begin {{key}}#sweep"
* ngspice ignores an option command in a script sourced into a running instance, so the
* temperature is set as a variable, which a whole deck and a sourced script both read
set temp={{temperature}}
alter {{drain_source}} dc={{vds}}
{{shifts}}

* Vgs runs from 0 to the rail in the sense that turns the devices on
dc {{gate_source}} 0 {{rail}} {{step}}

* The device check reads the thresholds from these files, so the deck judges nothing: an ngspice
* error fails the point, and a short or missing sweep file fails its rows.
{{writes}}
echo "ebb {{key}}#sweep kind=run status=pass"
echo "ebb {{key}} kind=result status=pass"
