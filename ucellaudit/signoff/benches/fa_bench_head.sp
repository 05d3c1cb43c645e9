* ${title}
* Full-adder bench (ucellaudit/signoff/fa_bench.py), the paper's: three chained buffers on every input,
* two chained buffers loading every output; one adder bench per adder below, each on its own sources.
* corner ${corner}: models section ${section}, ${volts} V, ${celsius} C
.lib "${models}" ${section}
${includes}
.temp ${celsius}
