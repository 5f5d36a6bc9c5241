.. ==============================================================================
.. pixel_extracted_names.rst  named pixel device gone with the drawn pixel
.. ==============================================================================

Named pixel device gone with the drawn pixel
============================================

:Met in:  clean-clone CI run at commit 726d1ee, the first with the pixel
          extracted from its layout in signoff/column.toml
:Symptom: the noise bench stopped at every corner on
          ``onoise_n.xrow0.xsf.nsg13_hv_nmos_flicker``, so read_noise had no
          value, and the model bench, which runs the same deck, failed with
          it. The planted fault of the SF at a tenth of its area was then
          reported as unable to catch anything.
:Cause:   the noise deck printed the SF's 1/f at 1 kHz from the named
          device's noise vector. The extracted pixel is flat, with devices
          numbered by Magic, so xsf no longer exists. A number in its place
          would silently point at another device once the layout changed.
          The planted fault changed the schematic only, which the drawn
          pixel no longer follows.
:Fix:     the deck no longer names a pixel device; the SF's 1/f comes from
          the model's fit of the spectrum at the SF gate (sf_flicker). The
          planted fault patches the layout script as well, and its build
          draws the layout again.
