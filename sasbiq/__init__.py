from .raw import RawFileError, read_raw
