Corner model in the shared store
================================

The corner's model is built once a corner and kept in the shared store as a pickle, which the settle, system, duty and codestep benches load.
When the model bench built it first, the pickle named its class as ``__main__.CornerModel``, because that bench runs benches/model.py as a script.
The settle bench at ff_1p32v_70c then stopped with ``Can't get attribute 'CornerModel' on <module '__main__'>`` (``signoff sim`` of settle started after the model bench at the same corner).
In CI the benches start together and whichever takes the store's lock first builds the model, so this failure depended on the order in which they started.

The model bench now builds the model from benches/model.py imported as the module ``model``, so the pickle names ``model.CornerModel`` whichever bench builds it.
A test builds it from a copy of the bench run under another name and loads its pickle.
