# Model bench: a bench named model took the place of the model package

The model bench was first written as benches/model.py, and the fits live in the model
package (model/, which has no __init__.py). Python prefers a plain module
anywhere on the path to a namespace package, so every process whose path
held benches/ found the bench under the package's name. `python3
benches/loop.py --help` and `python3 model/fit_divider.py --help` both
stopped with "cannot import name 'parameters' from partially initialized
module 'model'", because loop.py runs from benches/ and fit_divider.py puts
benches/ on its path for the waves helper.

The bench was renamed benches/model_bench.py, so no file on any path
carries the package's name. `python3 benches/loop.py --help`, `python3
model/fit_divider.py --help` and tests/test_divider_fit.py import the
package again.
