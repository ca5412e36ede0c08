* Nanrail open-loop servo

* inn follows the input source in, plus a DC servo that holds out at mid-supply
* and opens above 1 nHz, with the AC stimulus in series
vmid mid 0 {vdd/2}
esense sense 0 out mid 1
rservo sense servo 1g
cservo servo 0 1
eservo inx in servo 0 1
vstim inx inr dc 0 ac 1
rinn inr inn 1k
