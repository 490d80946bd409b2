* osdac stand-in: no offset current
.subckt osdac osp osn os0 os1 os2 os3 os4 os5 ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 vbn vdd vss
rp osp vss 1g
rn osn vss 1g
.ends osdac
