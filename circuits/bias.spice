.subckt bias vref ibias1 ibias2 ipre vk0h vk0l vbdac1 vbdac2 vdd vss
.ends bias
