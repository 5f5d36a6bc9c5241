.. ==============================================================================
.. model_mim_expression.rst  MIM sizes given by expressions in the model bench
.. ==============================================================================

MIM sizes given by expressions in the model bench
=================================================

:Met in:  model bench at tt, after csink took its parameter ncol
:Symptom: the model bench stopped with ``model bench failed: 'w'``, so
          model_agreement and sf_flicker had no value.
:Cause:   the bench reads the MIM capacitors of the simulated netlist to
          size Cs, Cr, Cin and Cf, and took every cap_cmim's w and l as a
          number. csink's hold capacitors now give theirs as expressions of
          ncol, which the parser could not read.
:Fix:     a size given by an expression is read as unknown. Only the four
          capacitors of the model need a size, and the bench stops with
          their name if one of them has none.
