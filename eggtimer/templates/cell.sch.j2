v {<< header >>}
G {}
K {}
V {}
S {}
E {}
<% for instance in instances %>
C {<< instance.symbol >>} << instance.x >> << instance.y >> 0 0 {<< instance.properties >>}
<% endfor %>
<% for label in labels %>
C {lab_pin.sym} << label.x >> << label.y >> 0 << label.flip >> {name=<< label.name >> lab=<< label.net >>}
<% endfor %>
<% for port in ports %>
C {<< port.symbol >>} << port.x >> << port.y >> 0 0 {name=<< port.name >> lab=<< port.net >>}
<% endfor %>
