Demo
====

.. generated results begin

.. generated results end

.. generated pending begin
.. generated pending end
