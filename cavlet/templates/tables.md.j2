{% macro corners(table, passives) %}
### Corners

{% if passives %}
| corner | MOS | rppd and rhigh | cap_cmim | VDD (V) | temperature (C) |
|---|---|---|---|---|---|
{% for name, corner in table.items() %}
| {{ name }} | {{ corner.process }} | {{ corner.res | default("typical") }} | {{ corner.cap | default("typical") }} | {{ corner.vdd | fixed(1) }} | {{ corner.temp | fixed(0) }} |
{% endfor %}
{% else %}
| corner | MOS | VDD (V) | temperature (C) |
|---|---|---|---|
{% for name, corner in table.items() %}
| {{ name }} | {{ corner.process }} | {{ corner.vdd | fixed(1) }} | {{ corner.temp | fixed(0) }} |
{% endfor %}
{% endif %}
{% endmacro %}

{% macro specification(block, name) %}
### Specification

Each cell gives the values at that corner, and a range where a row is run at several points or prints several values. The margin is the distance of the worst value from its limit, in the row's unit, and it is negative where the limit is not met. A stretch row is printed but gates nothing.

| row | limit | unit | {{ block.corners | join(" | ") }} | margin | status |
|---|---|---|{% for corner in block.corners %}---|{% endfor %}---|---|
{% for line in block.lines %}
| {{ line.name }} | {{ line.limit }} | {{ line.unit }} | {% for corner in block.corners %}{{ line.cells.get(corner, "–") }} | {% endfor %}{{ line.margin }}{% if line.margin %} ({{ line.worst_corner }}){% endif %} | {{ line.status }}{% if line.pending and line.status != "pending" %}, pending{% endif %} |
{% endfor %}

{% for line in block.lines %}
- **{{ line.name }}**: {{ line.about | sentence }}{% if line.pending %} *Pending:* {{ line.pending | sentence }}{% endif %}

{% endfor %}
{% endmacro %}
