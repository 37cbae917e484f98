* area test, a transistor without fins
.subckt bad vdd vss a
Nbad a a vss vss nmos_lvt l=20n
.ends bad
