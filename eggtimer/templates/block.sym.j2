v {<< header >>}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 << drawing.box.x1 >> << drawing.box.y1 >> << drawing.box.x2 >> << drawing.box.y1 >> {}
L 4 << drawing.box.x2 >> << drawing.box.y1 >> << drawing.box.x2 >> << drawing.box.y2 >> {}
L 4 << drawing.box.x1 >> << drawing.box.y2 >> << drawing.box.x2 >> << drawing.box.y2 >> {}
L 4 << drawing.box.x1 >> << drawing.box.y1 >> << drawing.box.x1 >> << drawing.box.y2 >> {}
<% for pin in drawing.pins %>
L 4 << pin.line | join(" ") >> {}
<% endfor %>
<% for pin in drawing.pins %>
B 5 << pin.x1 >> << pin.y1 >> << pin.x2 >> << pin.y2 >> {name=<< pin.name >> dir=<< pin.dir >>}
<% endfor %>
<% for pin in drawing.pins %>
T {<< pin.name >>} << pin.text[0] >> << pin.text[1] >> 0 << pin.flip >> 0.2 0.2 {}
<% endfor %>
T {@symname} << drawing.symname | join(" ") >> 0 0 0.25 0.25 {}
T {@name} << drawing.name | join(" ") >> 0 0 0.25 0.25 {}
